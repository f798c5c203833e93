latch bench: decision time, sign, kickback and power of one strongarm with its sr latch
.include ../cir/latch.sp
vsup vddd 0 {vddd}
vclksup vclk 0 {vddd}
* clock: evaluates at 2.5, 7.5 and 12.5 ns, through 1/63 of the clock tree's last stage and wire
vclk ck 0 pulse({vddd} 0 2.5n 50p 50p 2.45n 5n)
rclk ck ckb 50
xbp clkl ckb vclk vclk sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xbn clkl ckb 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcclk clkl 0 cparasitic c=2.4f
* preamp outputs: 1.0 V common mode, +1 mV, then -1 mV, then +1 mV, changed during reset
vsp sp 0 pwl(0 1.0005 5.5n 1.0005 5.55n 0.9995 10.5n 0.9995 10.55n 1.0005)
vsn sn 0 pwl(0 0.9995 5.5n 0.9995 5.55n 1.0005 10.5n 1.0005 10.55n 0.9995)
rsp sp inp 5k
rsn sn inn 5k
* preamp drains and wiring
xcinp inp 0 cparasitic c=20f
xcinn inn 0 cparasitic c=20f
xdut inp inn clkl q qb vddd 0 latch
xcq q 0 cparasitic c=5f
xcqb qb 0 cparasitic c=5f
* defined start: q low
.ic v(q)=0 v(qb)={vddd}
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clkl) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) v(vddd) i(vsup)
tran 2p 15n
let half = v(vddd)[0]/2
let kp = v(inp) - v(sp)
let kn = v(inn) - v(sn)
let kd = kp - kn
meas tran te1 when v(clkl)=$&half rise=1
meas tran tr1 when v(clkl)=$&half fall=1
meas tran te2 when v(clkl)=$&half rise=2
meas tran tr2 when v(clkl)=$&half fall=2
meas tran tq1 when v(q)=$&half td=$&te1 cross=1
meas tran tqb1 when v(qb)=$&half td=$&te1 cross=1
meas tran tq2 when v(q)=$&half td=$&te2 cross=1
meas tran tqb2 when v(qb)=$&half td=$&te2 cross=1
meas tran q1 find v(q) at=$&tr1
meas tran q2 find v(q) at=$&tr2
meas tran kpmax1 max kp from=$&te1 to=$&tr1
meas tran kpmin1 min kp from=$&te1 to=$&tr1
meas tran knmax1 max kn from=$&te1 to=$&tr1
meas tran knmin1 min kn from=$&te1 to=$&tr1
meas tran kpmax2 max kp from=$&te2 to=$&tr2
meas tran kpmin2 min kp from=$&te2 to=$&tr2
meas tran knmax2 max kn from=$&te2 to=$&tr2
meas tran knmin2 min kn from=$&te2 to=$&tr2
meas tran kdmax1 max kd from=$&te1 to=$&tr1
meas tran kdmin1 min kd from=$&te1 to=$&tr1
meas tran kdmax2 max kd from=$&te2 to=$&tr2
meas tran kdmin2 min kd from=$&te2 to=$&tr2
meas tran isup avg i(vsup) from=5n to=15n
let d1 = tq1 - te1
if tqb1 lt tq1
  let d1 = tqb1 - te1
end
let d2 = tq2 - te2
if tqb2 lt tq2
  let d2 = tqb2 - te2
end
let decision_ps = d1 * 1e12
if d2 gt d1
  let decision_ps = d2 * 1e12
end
let correct = (q1 gt half) * (q2 lt half)
let kick = abs(kpmax1)
foreach k kpmin1 knmax1 knmin1 kpmax2 kpmin2 knmax2 knmin2
  if abs($k) gt kick
    let kick = abs($k)
  end
end
let kickback_mv = kick * 1e3
let kickd = abs(kdmax1)
foreach k kdmin1 kdmax2 kdmin2
  if abs($k) gt kickd
    let kickd = abs($k)
  end
end
let kickback_diff_mv = kickd * 1e3
let power_uw = -isup * v(vddd)[0] * 1e6
echo "decision_ps = $&decision_ps"
echo "correct = $&correct"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "power_uw = $&power_uw"
.endc
.end
