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

xunit vhp vhn rp rn outp outn vbn vbp vddp 0 preamp
* next stage: a latch on the outputs, held in reset
xlatch outp outn 0 q qb vddd 0 latch

.control
* gain at the threshold of a middle unit
dc vd -20m 20m 0.5m
let out = v(outp) - v(outn)
let slope = deriv(out)
meas dc gain find slope at=0
echo "gain = $&gain"

* fully steered up: input at +full scale, unit 1
alter vd dc=0.4
alter vr dc=-0.3875
op
let m1 = @n.xunit.xm1.nsg13_lv_nmos[vds] - @n.xunit.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xunit.xm2.nsg13_lv_nmos[vds] - @n.xunit.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xunit.xm3.nsg13_lv_nmos[vds] - @n.xunit.xm3.nsg13_lv_nmos[vdss]
let m4 = @n.xunit.xm4.nsg13_lv_nmos[vds] - @n.xunit.xm4.nsg13_lv_nmos[vdss]
let up = min(min(m1, m2), min(m3, m4))

* fully steered down: input at -full scale, unit 63
alter vd dc=-0.4
alter vr dc=0.3875
op
let m1 = @n.xunit.xm1.nsg13_lv_nmos[vds] - @n.xunit.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xunit.xm2.nsg13_lv_nmos[vds] - @n.xunit.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xunit.xm3.nsg13_lv_nmos[vds] - @n.xunit.xm3.nsg13_lv_nmos[vdss]
let m4 = @n.xunit.xm4.nsg13_lv_nmos[vds] - @n.xunit.xm4.nsg13_lv_nmos[vdss]
let down = min(min(m1, m2), min(m3, m4))

let margin_up_mv = up * 1000
let margin_down_mv = down * 1000
let sat_margin_mv = min(up, down) * 1000
echo "sat_margin_up_mv = $&margin_up_mv"
echo "sat_margin_down_mv = $&margin_down_mv"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
