cieflax reference ladder: lsb, trim step and range, tap-tree path resistance, vcmo in power-down (schematic)
.include ../cir/ladder.sp

vdda vdda 0 {vdd}
vrefp vrefp_s 0 0.952
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 0.428
rrefn vrefn_s vrefn 10
vpd pd 0 {vddd*sleep}
.param ct=32 cb=32 sleep=0
cvcmo vcmo 0 1p
vtt0 tt0 0 {vddd*(floor(ct/1) - 2*floor(ct/2))}
vtt1 tt1 0 {vddd*(floor(ct/2) - 2*floor(ct/4))}
vtt2 tt2 0 {vddd*(floor(ct/4) - 2*floor(ct/8))}
vtt3 tt3 0 {vddd*(floor(ct/8) - 2*floor(ct/16))}
vtt4 tt4 0 {vddd*(floor(ct/16) - 2*floor(ct/32))}
vtt5 tt5 0 {vddd*(floor(ct/32) - 2*floor(ct/64))}
vtb0 tb0 0 {vddd*(floor(cb/1) - 2*floor(cb/2))}
vtb1 tb1 0 {vddd*(floor(cb/2) - 2*floor(cb/4))}
vtb2 tb2 0 {vddd*(floor(cb/4) - 2*floor(cb/8))}
vtb3 tb3 0 {vddd*(floor(cb/8) - 2*floor(cb/16))}
vtb4 tb4 0 {vddd*(floor(cb/16) - 2*floor(cb/32))}
vtb5 tb5 0 {vddd*(floor(cb/32) - 2*floor(cb/64))}

xladder vrefp vrefn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64
+ tt0 tt1 tt2 tt3 tt4 tt5 tb0 tb1 tb2 tb3 tb4 tb5 pd vcmo vdda 0 ladder

.control
op
let lsb = (v(rp33) - v(rn33)) - (v(rp32) - v(rn32))
let lsb_mv = lsb * 1000
let top = (v(rp63) - v(rn63)) / lsb
let bottom = (v(rp1) - v(rn1)) / lsb
let string = (v(xladder.ph72) - v(vrefn)) / (-i(vrefp) / 2)
let power_uw = (-i(vrefp) * 0.952 - i(vrefn) * 0.428) * 1e6
echo "lsb_mv = $&lsb_mv"
echo "top_transition_lsb = $&top"
echo "bottom_transition_lsb = $&bottom"
echo "reference_power_uw = $&power_uw"
set lsbv = $&lsb
set topv = $&top
set bottomv = $&bottom
set stringv = $&string
set cmv = $&v(vcmo)

* one code step and the ends of the range, each end moved alone
alterparam ct=33
reset
op
let step = abs((v(rp63) - v(rn63)) / $lsbv - $topv)
echo "trim_step_top_lsb = $&step"
alterparam ct=0
reset
op
let moved = (v(rp63) - v(rn63)) / $lsbv - $topv
let path = (v(vrefp) - v(xladder.ph72)) / (-i(vrefp) - 2u) * 2
let share = path / $stringv * 100
echo "trim_range_top_at_0_lsb = $&moved"
echo "path_ohm_code0 = $&path"
echo "path_share_code0_pct = $&share"
alterparam ct=63
reset
op
let moved = (v(rp63) - v(rn63)) / $lsbv - $topv
let path = (v(vrefp) - v(xladder.pt63)) / (-i(vrefp) - 2u) * 2
let share = path / $stringv * 100
echo "trim_range_top_at_63_lsb = $&moved"
echo "path_ohm_code63 = $&path"
echo "path_share_code63_pct = $&share"
alterparam ct=32
alterparam cb=33
reset
op
let step = abs((v(rp1) - v(rn1)) / $lsbv - $bottomv)
echo "trim_step_bottom_lsb = $&step"
alterparam cb=0
reset
op
let moved = (v(rp1) - v(rn1)) / $lsbv - $bottomv
echo "trim_range_bottom_at_0_lsb = $&moved"
alterparam cb=63
reset
op
let moved = (v(rp1) - v(rn1)) / $lsbv - $bottomv
echo "trim_range_bottom_at_63_lsb = $&moved"

* power-down: tap switches off, vcmo held by its divider
alterparam cb=32
alterparam sleep=1
reset
op
let shift = (v(vcmo) - $cmv) * 1000
let shift_abs = abs(shift)
let pd_ua = -i(vrefp) * 1e6
echo "vcmo_pd_shift_mv = $&shift"
echo "vcmo_pd_shift_abs_mv = $&shift_abs"
echo "reference_pd_ua = $&pd_ua"
.endc
.end
