cieflax power-down current, whole converter, clock running (the preamp array extracted, from the sign-off's netlist)
.include ../cir/cieflax_adc.sp
.include ../benches/package.sp

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}
* power-down current is a dc figure: the package keeps its resistance and separate returns, but not its
* 1 nh, with which the supplies ring for tens of ns after the start and the decoupling banks' charge
* error at reltol 1e-3 swamps the microamps being measured
xpackage vdda_s vddd_s vdda vssa vddd vssd package_dc
vrefp vrefp_s 0 0.952
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 0.428
rrefn vrefn_s vrefn 10
vbias bias_s 0 {vdd}
ibias bias_s ibias 5u
ribias bias_s ibias 10meg

* input held at the common mode from the vcmo pin
cvcmo vcmo 0 1p
binp vinp_s 0 v = v(vcmo)
rinp vinp_s vinp 25
binn vinn_s 0 v = v(vcmo)
rinn vinn_s vinn 25

vclk clk_s 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
rclk clk_s clk 50
vpd pd 0 {vddd}
vrst rst_n 0 {vddd}
vtrim trim 0 0

xadc vinp vinn vcmo vrefp vrefn ibias clk pd rst_n trim trim trim trim trim trim trim trim trim trim trim trim
+ d0 d1 d2 d3 d4 d5 vdda vssa vddd vssd cieflax_adc

* a teraohm from every node to ground: with the array extracted, the operating point needed it
.option klu method=gear reltol=1e-3 rshunt=1e12
.control
tran 100p 20n
* every source counts what it delivers: supplies, references and the bias pin. A current that runs
* from VREFP to VREFN inside the macro (the vcmo hold divider) is delivered once, by VREFP; VREFN sinks it
meas tran ianalog avg i(vdda) from=10n to=20n
meas tran idigital avg i(vddd) from=10n to=20n
meas tran itop avg i(vrefp) from=10n to=20n
meas tran ibottom avg i(vrefn) from=10n to=20n
meas tran ireference avg i(vbias) from=10n to=20n
let delivered = (abs(ianalog) - ianalog + abs(idigital) - idigital + abs(itop) - itop) / 2
let delivered = delivered + (abs(ibottom) - ibottom + abs(ireference) - ireference) / 2
let transistors_ua = delivered * 1e6
* the encoder is rtl here and draws nothing: its leakage is a planning estimate until the flow reports it
let encoder_ua = 1
let current_ua = transistors_ua + encoder_ua
echo "transistor_ua = $&transistors_ua"
echo "encoder_estimate_ua = $&encoder_ua"
echo "current_ua = $&current_ua"
.endc
.end
