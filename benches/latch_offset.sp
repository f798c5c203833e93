cieflax latch offset: threshold of the centre unit's preamp and latch by successive approximation, less the preamp's own
.include ../cir/preamp_slice7.sp
.include ../cir/bias.sp
.include ../cir/clkgen.sp
.include ../cir/latch.sp
.param vcm=0.66 step=6.25m

* supplies: the latches alone on vddl, so that their current is measured apart from clkgen's
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddl vddl 0 {vddd}
vpd pd 0 0
ibias vdda ibias 5u
ribias vdda ibias 10meg
xbias ibias pd vbn vbp vddp vdda 0 bias
* the other 58 units of the array draw 80 ua each from the header
irest vddp 0 4.64m

* references one lsb apart about the centre unit, as in the slice bench
vrp0 rp0 0 {vcm-3*step}
vrp1 rp1 0 {vcm-2*step}
vrp2 rp2 0 {vcm-step}
vrp3 rp3 0 {vcm}
vrp4 rp4 0 {vcm+step}
vrp5 rp5 0 {vcm+2*step}
vrp6 rp6 0 {vcm+3*step}
vrn0 rn0 0 {vcm+3*step}
vrn1 rn1 0 {vcm+2*step}
vrn2 rn2 0 {vcm+step}
vrn3 rn3 0 {vcm}
vrn4 rn4 0 {vcm-step}
vrn5 rn5 0 {vcm-2*step}
vrn6 rn6 0 {vcm-3*step}

* clock from a 50 ohm source with 50 ps edges: one evaluation from the settled hold
vclk ck 0 pwl(0 {vddd} 0.1n {vddd} 0.15n 0)
rclk ck clk 50
xclkgen clk pd pd phi_trk clkl clkd eqb vddd 0 vdda 0 clkgen
* clkgen loads: the t/h bootstrap, the encoder clock, the equalizer gates and wire of the other
* 58 units, and the clock inputs of the other 56 latches (tail and two reset gates each) with wire
xctrk phi_trk 0 cparasitic c=100f
xcclkd clkd 0 cparasitic c=50f
xceq eqb 0 cparasitic c=270f
xltail lt clkl 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=56 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlreset vddl clkl vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1 m=112 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcclkl clkl 0 cparasitic c=150f

* held input at the preamp, through the t/h's switch resistance
vthr thr 0 0
bsp sp 0 v = vcm + 0.5 * v(thr)
bsn sn 0 v = vcm - 0.5 * v(thr)
* the t/h as held: its switch resistance into its hold capacitor, 2 pf a side
rhp sp vhp 25
rhn sn vhn 25
xchp vhp 0 cap_cmim w=36.5u l=36.5u
xchn vhn 0 cap_cmim w=36.5u l=36.5u

xslice vhp vhn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outn0 outn1 outn2 outn3 outn4 outn5 outn6
+ eqb vbn vbp vddp 0 preamp_slice7

* a latch on every slice output, through 10 ff of route each side; q loaded by the encoder
xl0 inp0 inn0 clkl q0 qb0 vddl 0 latch
xl1 inp1 inn1 clkl q1 qb1 vddl 0 latch
xl2 inp2 inn2 clkl q2 qb2 vddl 0 latch
xl3 inp3 inn3 clkl q3 qb3 vddl 0 latch
xl4 inp4 inn4 clkl q4 qb4 vddl 0 latch
xl5 inp5 inn5 clkl q5 qb5 vddl 0 latch
xl6 inp6 inn6 clkl q6 qb6 vddl 0 latch
.subckt route a b
r1 a b 20
xc1 b 0 cparasitic c=10f
.ends route
xwp0 outp0 inp0 route
xwn0 outn0 inn0 route
xwp1 outp1 inp1 route
xwn1 outn1 inn1 route
xwp2 outp2 inp2 route
xwn2 outn2 inn2 route
xwp3 outp3 inp3 route
xwn3 outn3 inn3 route
xwp4 outp4 inp4 route
xwn4 outn4 inn4 route
xwp5 outp5 inp5 route
xwn5 outn5 inn5 route
xwp6 outp6 inp6 route
xwn6 outn6 inn6 route
xcq0 q0 0 cparasitic c=5f
xcq1 q1 0 cparasitic c=5f
xcq2 q2 0 cparasitic c=5f
xcq3 q3 0 cparasitic c=5f
xcq4 q4 0 cparasitic c=5f
xcq5 q5 0 cparasitic c=5f
xcq6 q6 0 cparasitic c=5f

* defined start: every latch holds its steady decision (units 0-2 above their thresholds)
.ic v(q0)={vddd} v(qb0)=0 v(q1)={vddd} v(qb1)=0 v(q2)={vddd} v(qb2)=0 v(q3)=0 v(qb3)={vddd}
+ v(q4)=0 v(qb4)={vddd} v(q5)=0 v(qb5)={vddd} v(q6)=0 v(qb6)={vddd}
.option method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let gain = 0
let thr = 0
let lo = 0
let hi = 0
let mid = 0
let span = 6m
let stepno = 0
let ends = 0

* the centre preamp's own threshold and gain at the latch inputs, in the hold with the latches reset
save v(inp3) v(inn3)
dc vthr -20m 20m 0.05m
let centre = v(inp3) - v(inn3)
let slope = deriv(centre)
meas dc thr0 when centre=0
meas dc g0 find slope when centre=0
let gain = g0
let thr = thr0
if gain lt 1
  echo "error: preamp gain $&gain at the centre unit"
  quit 1
end

* one evaluation a step from the settled hold; q3 high means the input is above the threshold.
* The ends of the span are tried first and must decide each way
let lo = thr - span
let hi = thr + span
save v(q3) v(vddd)
foreach x lo hi
  alter vthr dc = $x
  tran 5p 1.6n 0 20p
  let half = v(vddd)[0] / 2
  meas tran qx find v(q3) at=1.55n
  if ($x eq lo) eq (qx lt half)
    let ends = ends + 1
  end
end
if ends lt 2
  echo "error: the threshold lies outside the preamp's threshold +-$&span V"
  quit 1
end
while stepno lt 9
  let mid = (lo + hi) / 2
  alter vthr dc = mid
  tran 5p 1.6n 0 20p
  let half = v(vddd)[0] / 2
  meas tran qx find v(q3) at=1.55n
  if qx gt half
    let hi = mid
  else
    let lo = mid
  end
  let stepno = stepno + 1
end

* the latch's offset at its own input: the extra preamp input it needs, times the preamp's gain
let offset_mv = ((lo + hi) / 2 - thr) * gain * 1e3
let preamp_offset_mv = thr * 1e3
echo "preamp_gain = $&gain"
echo "preamp_offset_mv = $&preamp_offset_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
