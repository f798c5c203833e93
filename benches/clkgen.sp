clkgen bench: edge timing, latch clock slew, power-down and power of the clock generator
.include ../cir/clkgen.sp
vsup vddd 0 {vddd}
vana vdda 0 {vdd}
* clock from a 50 ohm source: rises at 1, 6, 11 ns
vclk ck 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
rclk ck clk 50
* power-down from 21 ns
vpd pd 0 pwl(0 0 21n 0 21.05n {vddd})
xdut clk pd pd phi_trk clkl clkd eqb vddd 0 vdda 0 clkgen
* equalizer line: 65 pmos gates of 2u/0.13u and wire
xceq eqb 0 cparasitic c=300f
* loads: t/h bootstrap, 63 latch tails and precharge gates (10 fF each) with 150 fF of wire, encoder
xctrk phi_trk 0 cparasitic c=100f
xcclkl clkl 0 cparasitic c=780f
xcclkd clkd 0 cparasitic c=50f
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(pd) v(phi_trk) v(clkl) v(clkd) v(vddd) v(vdda) i(vsup) i(vana)
tran 2p 34n
let vd = v(vddd)[0]
let half = vd / 2
let lo = vd * 0.1
let hi = vd * 0.9
meas tran tcr when v(clk)=$&half rise=2
meas tran tcf when v(clk)=$&half fall=2
meas tran ttf when v(phi_trk)=$&half td=$&tcr fall=1
meas tran ttr when v(phi_trk)=$&half td=$&tcf rise=1
meas tran tlr when v(clkl)=$&half td=$&tcf rise=1
meas tran tdr when v(clkd)=$&half td=$&tcr rise=1
meas tran tl10 when v(clkl)=$&lo td=$&tcf rise=1
meas tran tl90 when v(clkl)=$&hi td=$&tcf rise=1
let tend = tcr + 10e-9
meas tran isup avg i(vsup) from=$&tcr to=$&tend
meas tran iana avg i(vana) from=$&tcr to=$&tend
meas tran trkpd max v(phi_trk) from=22n to=32n
meas tran clklpd max v(clkl) from=22n to=32n
meas tran clkdpd max v(clkd) from=22n to=32n
let trk_fall_ps = (ttf - tcr) * 1e12
let trk_rise_ps = (ttr - tcf) * 1e12
let clkl_delay_ps = (tlr - tcf) * 1e12
let clkd_delay_ps = (tdr - tcr) * 1e12
let clkl_slew_ps = (tl90 - tl10) * 1e12
let pd_stops = (trkpd lt lo) * (clklpd lt lo) * (clkdpd lt lo)
let power_uw = -(isup * vd + iana * v(vdda)[0]) * 1e6
echo "trk_fall_ps = $&trk_fall_ps"
echo "trk_rise_ps = $&trk_rise_ps"
echo "clkl_delay_ps = $&clkl_delay_ps"
echo "clkd_delay_ps = $&clkd_delay_ps"
echo "clkl_slew_ps = $&clkl_slew_ps"
echo "pd_stops = $&pd_stops"
echo "power_uw = $&power_uw"
.endc
.end
