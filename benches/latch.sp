cieflax latch bench: seven latches on the extracted seven-unit slice, real bias and clkgen; decision, timing, kickback, power
.include ../cir/preamp_slice7.sp
.include ../cir/bias.sp
.include ../cir/clkgen.sp
.include ../cir/latch.sp
.param vcm=0.66 step=6.25m period=4.5n high=2.25n
.csparam period={period} high={high}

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

* clock from a 50 ohm source with 50 ps edges, high (hold) first. Both phases are 2.25 ns, the
* shortest that 45 % and 55 % duty give at 200 MS/s: the preamps settle for the 45 % case and the
* t/h tracks for the 55 % case in the same run, so the worse of the two is printed
vclk ck 0 pulse({vddd} 0 {high} 50p 50p {period-high-50p} {period})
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

* held input at the preamp, through the t/h's switch resistance: hold k holds v(sk) (zero for the
* dc sweep), set during
* the track phase 1.1 ns after clk falls. Evaluations: +0.4 v, -1 mV, +1 mV, -0.4 v, +1 mV, -1 mV;
* the 1 mV values are in volts at the centre latch's input, referred back by the control section
vthr thr 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
bhold held 0 v = time < {high+1.1n} ? v(s1) : time < {high+period+1.1n} ? v(s2) :
+ time < {high+2*period+1.1n} ? v(s3) : time < {high+3*period+1.1n} ? v(s4) :
+ time < {high+4*period+1.1n} ? v(s5) : v(s6)
bsp sp 0 v = vcm + 0.5 * (v(thr) + v(held))
bsn sn 0 v = vcm - 0.5 * (v(thr) + v(held))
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

* defined start: every latch holds its steady decision (units 0-2 above their thresholds), the centre one low
.ic v(q0)={vddd} v(qb0)=0 v(q1)={vddd} v(qb1)=0 v(q2)={vddd} v(qb2)=0 v(q3)=0 v(qb3)={vddd}
+ v(q4)=0 v(qb4)={vddd} v(q5)=0 v(qb5)={vddd} v(q6)=0 v(qb6)={vddd}
* the hold nodes between two off nmos (clkgen nands) float in the operating point, which then
* failed at slow after a small change: a 1 tohm shunt on every node gives it a defined start
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
* results of every pass live in the const plot, so every later plot reaches them
setplot const
let sign = vector(6) * 0
let sign[1] = -1
let sign[2] = 1
let sign[4] = 1
let sign[5] = -1
let hold = vector(18) * 0
let din = vector(18) * 0
let tdec = vector(18) * 0
let margin = vector(18) * 0
let final = vector(18) * 0
let window = vector(6) * 0
let settle = vector(6) * 0
let cmstart = vector(6) * 0
let kick = vector(6) * 0
let flips = 0
let charge = 0
let gain = 0
let cmrest = 0
let unit = 0
let pass = 0
let tstop = 6 * period + 0.3n

* centre preamp threshold and gain at the latch inputs, in the hold with the latches reset
save v(inp3) v(inn3)
dc vthr -20m 20m 0.1m
let centre = v(inp3) - v(inn3)
let common = (v(inp3) + v(inn3)) / 2
let slope = deriv(centre)
meas dc thr0 when centre=0
meas dc g0 find slope when centre=0
meas dc c0 find common when centre=0
let gain = g0
let cmrest = c0
if gain lt 1
  echo "error: preamp gain $&gain at the centre unit"
  quit 1
end
alter vthr dc = thr0
alter vs1 dc = 0.4
alter vs4 dc = -0.4
echo "preamp_gain = $&gain"

* the latch input at the start of evaluation is d = a + b * hold: the preamp does not settle within
* the hold (b is below its dc gain) and the last decision's reset kick stays on its output (a).
* Passes 0 and 1 hold 1 and 0.5 mV of dc-referred output, pass 2 the secant's hold for exactly 1 mV
let unit = 1m / gain
let hold[1] = sign[1] * unit
let hold[2] = sign[2] * unit
let hold[4] = sign[4] * unit
let hold[5] = sign[5] * unit
while pass lt 3
  alter vs2 dc = hold[pass * 6 + 1]
  alter vs3 dc = hold[pass * 6 + 2]
  alter vs5 dc = hold[pass * 6 + 4]
  alter vs6 dc = hold[pass * 6 + 5]
  save v(vddd) v(vdda) v(clk) v(clkl) v(phi_trk) v(eqb) v(inp3) v(inn3) v(q3) v(qb3) i(vddl)
  + v(q0) v(q1) v(q2) v(q4) v(q5) v(q6)
  tran 5p $&tstop 0 20p
  let vd = v(vddd)[0]
  let half = vd / 2
  let vlow = vd * 0.1
  let vhigh = vd * 0.9
  let ahalf = v(vdda)[0] / 2
  let dd = v(inp3) - v(inn3)
  let cm = (v(inp3) + v(inn3)) / 2
  let k = 0
  while k lt 6
    let n = pass * 6 + k
    let tf = high + k * period
    let tn = (k + 1) * period
    * a failed meas keeps its last value: every edge is cleared first and checked after
    let tstart = 0
    let tl = 0
    let tp = 0
    let tr = 0
    meas tran tstart when v(clkl)=$&vlow td=$&tf rise=1
    meas tran tl when v(clkl)=$&half td=$&tf rise=1
    meas tran tp when v(phi_trk)=$&ahalf td=$&tf rise=1
    meas tran tr when v(clk)=$&half td=$&tf rise=1
    if (tstart le tf) + (tl le tf) + (tp le tf) + (tr le tf)
      echo "error: a clock edge of evaluation $&k is missing in pass $&pass"
      quit 1
    end
    meas tran dstart find dd at=$&tstart
    meas tran qstart find v(q3) at=$&tf
    meas tran qend find v(q3) at=$&tn
    let din[n] = dstart
    let final[n] = qend
    let window[k] = tr - tp
    * decision: the first of q3 and qb3 at half; settled: both within 10 % of their new rails
    if (qstart gt half) ne (qend gt half)
      let flips = flips + 1
      let tq = 0
      let tqb = 0
      let ts = 0
      let tsb = 0
      meas tran tq when v(q3)=$&half td=$&tl cross=1
      meas tran tqb when v(qb3)=$&half td=$&tl cross=1
      if qend gt half
        meas tran ts when v(q3)=$&vhigh td=$&tq rise=1
        meas tran tsb when v(qb3)=$&vlow td=$&tqb fall=1
      else
        meas tran ts when v(q3)=$&vlow td=$&tq fall=1
        meas tran tsb when v(qb3)=$&vhigh td=$&tqb rise=1
      end
      if (tq le tl) + (tqb le tl) + (ts le tq) + (tsb le tqb)
        echo "error: an output edge of evaluation $&k is missing in pass $&pass"
        quit 1
      end
      if tqb lt tq
        let tq = tqb
      end
      if tsb gt ts
        let ts = tsb
      end
      let tdec[n] = tq - tl
      let margin[n] = tp - ts
      * differential kick from the start of evaluation to the decision
      meas tran dmax max dd from=$&tstart to=$&tq
      meas tran dmin min dd from=$&tstart to=$&tq
      let kick[k] = abs(dmax - dstart)
      if abs(dmin - dstart) gt kick[k]
        let kick[k] = abs(dmin - dstart)
      end
    end
    * preamp settling: equalizer released after clk rises, to clkl rising; common mode at clk rising
    if k gt 0
      let tb = k * period
      let trise = 0
      let te = 0
      meas tran trise when v(clk)=$&half td=$&tb rise=1
      meas tran te when v(eqb)=$&ahalf td=$&tb rise=1
      if (trise le tb) + (te le tb)
        echo "error: the equalizer edge of evaluation $&k is missing in pass $&pass"
        quit 1
      end
      meas tran cstart find cm at=$&trise
      let settle[k] = tl - te
      let cmstart[k] = cstart
    end
    let k = k + 1
  end
  * supply charge of the seven latches over five whole cycles
  let t0 = period
  let t1 = 6 * period
  meas tran qsum integ i(vddl) from=$&t0 to=$&t1
  let charge = -qsum / 5
  if pass eq 0
    foreach j 1 2 4 5
      let hold[$j + 6] = hold[$j] / 2
    end
  end
  if pass eq 1
    foreach j 1 2 4 5
      let hold[$j + 12] = hold[$j] + (sign[$j] * 1m - din[$j]) * (hold[$j + 6] - hold[$j]) / (din[$j + 6] - din[$j])
    end
  end
  let pass = pass + 1
end

* the 1 mV evaluations 2, 3, 5 and 6 of pass 2, interpolated to exactly 1 mV on the regeneration's
* log law against the nearer of passes 0 and 1; the secant must have landed within 10 %
let decision = 0
let commit = 1
let kickmax = 0
let correct = 1
let landed = 1
foreach j 1 2 4 5
  let d2 = abs(din[$j + 12])
  let near = $j
  if abs(ln(abs(din[$j + 6]) / 1m)) lt abs(ln(abs(din[$j]) / 1m))
    let near = $j + 6
  end
  let dn = abs(din[near])
  let frac = 0
  if abs(ln(dn / d2)) gt 0.02
    let frac = ln(1m / d2) / ln(dn / d2)
  end
  let td1 = tdec[$j + 12] + frac * (tdec[near] - tdec[$j + 12])
  let mg1 = margin[$j + 12] + frac * (margin[near] - margin[$j + 12])
  if td1 gt decision
    let decision = td1
  end
  if mg1 lt commit
    let commit = mg1
  end
  if kick[$j] gt kickmax
    let kickmax = kick[$j]
  end
  let landed = landed * (abs(d2 / 1m - 1) lt 0.1)
  let pick = 0
  while pick lt 3
    let n = pick * 6 + $j
    let correct = correct * ((final[n] gt half) eq (sign[$j] gt 0)) * ((din[n] * sign[$j]) gt 0)
    let pick = pick + 1
  end
end
if landed eq 0
  echo "error: the secant's hold did not give 1 mV +-10 % at the latch input"
  quit 1
end
* each of the 18 evaluations flips the centre latch from its last decision
if flips ne 18
  echo "error: $&flips decisions of the centre latch flipped, not 18"
  quit 1
end

* the neighbours hold their decisions after the last evaluation: units 0-2 high, 4-6 low
let tlast = 6 * period - 10p
meas tran q0e find v(q0) at=$&tlast
meas tran q1e find v(q1) at=$&tlast
meas tran q2e find v(q2) at=$&tlast
meas tran q4e find v(q4) at=$&tlast
meas tran q5e find v(q5) at=$&tlast
meas tran q6e find v(q6) at=$&tlast
let correct = correct * (q0e gt vhigh) * (q1e gt vhigh) * (q2e gt vhigh) * (q4e lt vlow) * (q5e lt vlow) * (q6e lt vlow)

let window_min = window[0]
let settle_min = settle[1]
let cmdev = 0
let k = 1
while k lt 6
  if window[k] lt window_min
    let window_min = window[k]
  end
  if settle[k] lt settle_min
    let settle_min = settle[k]
  end
  if abs(cmstart[k] - cmrest) gt cmdev
    let cmdev = abs(cmstart[k] - cmrest)
  end
  let k = k + 1
end

let decision_ps = decision * 1e12
let commit_margin_ps = commit * 1e12
let track_window_ps = window_min * 1e12
let preamp_settle_ps = settle_min * 1e12
let kick_input_mv = kickmax / gain * 1e3
let cm_recovery_mv = cmdev * 1e3
let power_63_uw = charge * vd * 200e6 * 63 / 7 * 1e6
echo "decision_ps = $&decision_ps"
echo "commit_margin_ps = $&commit_margin_ps"
echo "track_window_ps = $&track_window_ps"
echo "preamp_settle_ps = $&preamp_settle_ps"
echo "kick_input_mv = $&kick_input_mv"
echo "cm_recovery_mv = $&cm_recovery_mv"
echo "power_63_uw = $&power_63_uw"
echo "correct = $&correct"
.endc
.end
