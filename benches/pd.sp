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
vtrim trim 0 0

* the core without the encoder, whose rtl draws nothing in ngspice; the latch lines keep their
* encoder load inside the core
xcore vinp vinn vcmo vrefp vrefn ibias clk pd trim trim trim trim trim trim trim trim trim trim trim trim
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ clkd vdda vssa vddd vssd cieflax_core

* the operating point leaves every latch's sr stage balanced, drawing tens of microamps, until a
* clock edge tips it (only after 4 ns at slow and -40 c). A 100 ua pull on each q for the first
* 20 ps decides them all at the operating point; .ic on the 65 lines did the same, but made each
* operating-point iteration four times as costly
iend0 xcore.td0 vssd pwl(0 100u 20p 0)
ilatch1 t1 vssd pwl(0 100u 20p 0)
ilatch2 t2 vssd pwl(0 100u 20p 0)
ilatch3 t3 vssd pwl(0 100u 20p 0)
ilatch4 t4 vssd pwl(0 100u 20p 0)
ilatch5 t5 vssd pwl(0 100u 20p 0)
ilatch6 t6 vssd pwl(0 100u 20p 0)
ilatch7 t7 vssd pwl(0 100u 20p 0)
ilatch8 t8 vssd pwl(0 100u 20p 0)
ilatch9 t9 vssd pwl(0 100u 20p 0)
ilatch10 t10 vssd pwl(0 100u 20p 0)
ilatch11 t11 vssd pwl(0 100u 20p 0)
ilatch12 t12 vssd pwl(0 100u 20p 0)
ilatch13 t13 vssd pwl(0 100u 20p 0)
ilatch14 t14 vssd pwl(0 100u 20p 0)
ilatch15 t15 vssd pwl(0 100u 20p 0)
ilatch16 t16 vssd pwl(0 100u 20p 0)
ilatch17 t17 vssd pwl(0 100u 20p 0)
ilatch18 t18 vssd pwl(0 100u 20p 0)
ilatch19 t19 vssd pwl(0 100u 20p 0)
ilatch20 t20 vssd pwl(0 100u 20p 0)
ilatch21 t21 vssd pwl(0 100u 20p 0)
ilatch22 t22 vssd pwl(0 100u 20p 0)
ilatch23 t23 vssd pwl(0 100u 20p 0)
ilatch24 t24 vssd pwl(0 100u 20p 0)
ilatch25 t25 vssd pwl(0 100u 20p 0)
ilatch26 t26 vssd pwl(0 100u 20p 0)
ilatch27 t27 vssd pwl(0 100u 20p 0)
ilatch28 t28 vssd pwl(0 100u 20p 0)
ilatch29 t29 vssd pwl(0 100u 20p 0)
ilatch30 t30 vssd pwl(0 100u 20p 0)
ilatch31 t31 vssd pwl(0 100u 20p 0)
ilatch32 t32 vssd pwl(0 100u 20p 0)
ilatch33 t33 vssd pwl(0 100u 20p 0)
ilatch34 t34 vssd pwl(0 100u 20p 0)
ilatch35 t35 vssd pwl(0 100u 20p 0)
ilatch36 t36 vssd pwl(0 100u 20p 0)
ilatch37 t37 vssd pwl(0 100u 20p 0)
ilatch38 t38 vssd pwl(0 100u 20p 0)
ilatch39 t39 vssd pwl(0 100u 20p 0)
ilatch40 t40 vssd pwl(0 100u 20p 0)
ilatch41 t41 vssd pwl(0 100u 20p 0)
ilatch42 t42 vssd pwl(0 100u 20p 0)
ilatch43 t43 vssd pwl(0 100u 20p 0)
ilatch44 t44 vssd pwl(0 100u 20p 0)
ilatch45 t45 vssd pwl(0 100u 20p 0)
ilatch46 t46 vssd pwl(0 100u 20p 0)
ilatch47 t47 vssd pwl(0 100u 20p 0)
ilatch48 t48 vssd pwl(0 100u 20p 0)
ilatch49 t49 vssd pwl(0 100u 20p 0)
ilatch50 t50 vssd pwl(0 100u 20p 0)
ilatch51 t51 vssd pwl(0 100u 20p 0)
ilatch52 t52 vssd pwl(0 100u 20p 0)
ilatch53 t53 vssd pwl(0 100u 20p 0)
ilatch54 t54 vssd pwl(0 100u 20p 0)
ilatch55 t55 vssd pwl(0 100u 20p 0)
ilatch56 t56 vssd pwl(0 100u 20p 0)
ilatch57 t57 vssd pwl(0 100u 20p 0)
ilatch58 t58 vssd pwl(0 100u 20p 0)
ilatch59 t59 vssd pwl(0 100u 20p 0)
ilatch60 t60 vssd pwl(0 100u 20p 0)
ilatch61 t61 vssd pwl(0 100u 20p 0)
ilatch62 t62 vssd pwl(0 100u 20p 0)
ilatch63 t63 vssd pwl(0 100u 20p 0)
iend64 xcore.td64 vssd pwl(0 100u 20p 0)

* a teraohm from every node to ground: with the array extracted, the operating point needed it.
* gmin stepping at once, by factors of 5: the plain newton attempt failed at every corner tried
.option klu reltol=1e-3 rshunt=1e12 noopiter gminfactor=5
* trtol 1 for the clock edges' charge: at the default 7 the figure came out 0.12 ua low at tt
.option trtol=1
.control
tran 100p 12n
* every source counts what it delivers: supplies, references and the bias pin. A current that runs
* from VREFP to VREFN inside the macro (the vcmo hold divider) is delivered once, by VREFP; VREFN sinks it
define delivered(analog, digital, top, bottom, reference) (abs(analog) - analog + abs(digital) - digital + abs(top) - top + abs(bottom) - bottom + abs(reference) - reference) / 2
* two clock periods from 2 ns, averaged apart to show that the current has settled
meas tran ianalog1 avg i(vdda) from=2n to=7n
meas tran idigital1 avg i(vddd) from=2n to=7n
meas tran itop1 avg i(vrefp) from=2n to=7n
meas tran ibottom1 avg i(vrefn) from=2n to=7n
meas tran ireference1 avg i(vbias) from=2n to=7n
meas tran ianalog2 avg i(vdda) from=7n to=12n
meas tran idigital2 avg i(vddd) from=7n to=12n
meas tran itop2 avg i(vrefp) from=7n to=12n
meas tran ibottom2 avg i(vrefn) from=7n to=12n
meas tran ireference2 avg i(vbias) from=7n to=12n
let first_ua = delivered(ianalog1, idigital1, itop1, ibottom1, ireference1) * 1e6
let second_ua = delivered(ianalog2, idigital2, itop2, ibottom2, ireference2) * 1e6
let transistors_ua = (first_ua + second_ua) / 2
* the encoder is rtl here and draws nothing: benches/pd_encoder.py adds the routed encoder's leakage at
* this corner and prints current_ua
echo "transistor_first_period_ua = $&first_ua"
echo "transistor_second_period_ua = $&second_ua"
echo "transistor_ua = $&transistors_ua"
* counters and times of the run, for the bench's cost
rusage all
.endc
.end
