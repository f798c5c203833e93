cieflax preamp unit: gain, and saturation margin of the input devices fully steered (schematic)
.include ../cir/preamp.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 5u
ribias vdda ibias 10meg
vpd pd 0 0
xbias ibias pd vbn vbp vddp vdda 0 bias

* inputs at the common mode +-0.2 v, references of unit 1 (or 63)
.param vcm=0.66 swing=0.2 far=0.19375
vd d 0 0
vr r 0 0
bhp vhp 0 v = vcm + 0.5 * v(d)
bhn vhn 0 v = vcm - 0.5 * v(d)
brp rp 0 v = vcm + 0.5 * v(r)
brn rn 0 v = vcm - 0.5 * v(r)

xunit vhp vhn rp rn outp outn vddp vbn vbp vddp 0 preamp
* next stage: a latch on the outputs, held in reset
xlatch outp outn 0 q qb vddd 0 latch

* output resistance: a differential test current into the outputs, and copies of a load
* resistor (at the output's own drop) and of an averaging resistor to take their parts out
itest outn outp 0
erl rlo 0 outp 0 1
vrl rlx rlo 0
xrl vddp rlx 0 rppd w=1u l=76u
vra rax 0 10m
xra rax 0 0 rppd w=1u l=13.5u

.control
* output conductance at balance less the load resistor's; either sign, so its magnitude counts
dc itest -1u 1u 0.1u
let vdiff = v(outp) - v(outn)
let gout = 2 / deriv(vdiff)
let gload = -deriv(i(vrl)) / deriv(v(outp))
let gdev = gout - gload
meas dc g_dev find gdev at=0
meas dc g_load find gload at=0
let rload_kohm = 1e-3 / g_load
echo "rload_kohm = $&rload_kohm"
let rout_signed_kohm = 1e-3 / g_dev
echo "rout_signed_kohm = $&rout_signed_kohm"
set routk = $&rout_signed_kohm
op
let ravg_kohm = -1e-3 * 0.01 / i(vra)
echo "ravg_kohm = $&ravg_kohm"
let rout_over_ravg = abs($routk) / ravg_kohm
echo "rout_over_ravg = $&rout_over_ravg"

* gain at the threshold of a middle unit
dc vd -20m 20m 0.5m
let out = v(outp) - v(outn)
let slope = deriv(out)
meas dc gain find slope at=0
echo "gain = $&gain"

* fully steered up: input at +full scale against unit 1
alter vd dc=0.4
alter vr dc=-0.3875
op
let m1 = @n.xunit.xm1.nsg13_lv_nmos[vds] - @n.xunit.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xunit.xm2.nsg13_lv_nmos[vds] - @n.xunit.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xunit.xm3.nsg13_lv_nmos[vds] - @n.xunit.xm3.nsg13_lv_nmos[vdss]
let m4 = @n.xunit.xm4.nsg13_lv_nmos[vds] - @n.xunit.xm4.nsg13_lv_nmos[vdss]
let worst = m1
if m2 lt worst
let worst = m2
end
if m3 lt worst
let worst = m3
end
if m4 lt worst
let worst = m4
end
let up_mv = worst * 1000
echo "sat_margin_up_mv = $&up_mv"
set upv = $&up_mv

* fully steered down: input at -full scale against unit 63
alter vd dc=-0.4
alter vr dc=0.3875
op
let m1 = @n.xunit.xm1.nsg13_lv_nmos[vds] - @n.xunit.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xunit.xm2.nsg13_lv_nmos[vds] - @n.xunit.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xunit.xm3.nsg13_lv_nmos[vds] - @n.xunit.xm3.nsg13_lv_nmos[vdss]
let m4 = @n.xunit.xm4.nsg13_lv_nmos[vds] - @n.xunit.xm4.nsg13_lv_nmos[vdss]
let worst = m1
if m2 lt worst
let worst = m2
end
if m3 lt worst
let worst = m3
end
if m4 lt worst
let worst = m4
end
let down_mv = worst * 1000
echo "sat_margin_down_mv = $&down_mv"
set downv = $&down_mv
let worst = $upv
if $downv lt worst
let worst = $downv
end
echo "sat_margin_mv = $&worst"
.endc
.end
