cieflax reference ladder: lsb, trim steps and range at both ends, selected path over corners, tap switches, vcmo in power-down (schematic)
.include ../cir/ladder.sp

vdda vdda 0 {vdd}
vrefp vrefp_s 0 0.952
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 0.428
rrefn vrefn_s vrefn 10
vpd pd 0 {vddd*sleep}
.param sleep=0
cvcmo vcmo 0 1p

* every op point below starts from scratch; the decoders defeat its first plain newton attempt, so
* it goes straight to gmin stepping, gmin divided by at most 5 a step rather than 10: half the
* iterations at tt, about the same at slow and fast, every printed figure as it was; source stepping
* was cheaper but settled off by 0.35 mV at slow (docs/notes/ladder-bench-sweep.md)
.option noopiter gminfactor=5

* trim pins at the mid code 32; the sweeps below alter them
vtt0 tt0 0 {vddd*0}
vtt1 tt1 0 {vddd*0}
vtt2 tt2 0 {vddd*0}
vtt3 tt3 0 {vddd*0}
vtt4 tt4 0 {vddd*0}
vtt5 tt5 0 {vddd*1}
vtb0 tb0 0 {vddd*0}
vtb1 tb1 0 {vddd*0}
vtb2 tb2 0 {vddd*0}
vtb3 tb3 0 {vddd*0}
vtb4 tb4 0 {vddd*0}
vtb5 tb5 0 {vddd*1}

xladder vrefp vrefn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64
+ tt0 tt1 tt2 tt3 tt4 tt5 tb0 tb1 tb2 tb3 tb4 tb5 pd vcmo vdda 0 ladder

.control
* mid codes
op
let lsb = (v(rp33) - v(rn33)) - (v(rp32) - v(rn32))
let lsb_mv = lsb * 1000
let top_mid = (v(rp63) - v(rn63)) / lsb
let bottom_mid = (v(rp1) - v(rn1)) / lsb
let power_uw = (-i(vrefp) * 0.952 - i(vrefn) * 0.428) * 1e6
echo "lsb_mv = $&lsb_mv"
echo "top_transition_lsb = $&top_mid"
echo "bottom_transition_lsb = $&bottom_mid"
echo "reference_power_uw = $&power_uw"
set lsbv = $&lsb
set cmv = $&v(vcmo)

* each string's current from the voltage across its top segment and that segment's own resistance
let top_segment_p = @n.xladder.xrp71.nr1[r_dc]
let top_segment_n = @n.xladder.xrn71.nr1[r_dc]
set segment_p = $&top_segment_p
set segment_n = $&top_segment_n
let string_p_ohm = (v(xladder.ph72) - v(vrefn)) / ((v(xladder.ph72) - v(rp64)) / $segment_p)
let string_n_ohm = (v(xladder.nh72) - v(vrefn)) / ((v(xladder.nh72) - v(rn0)) / $segment_n)
echo "string_p_ohm = $&string_p_ohm"
echo "string_n_ohm = $&string_n_ohm"

* tap switches of both strings: width and gate capacitance (cgg) from their operating points
let switch_width = 0
let switch_gate = 0
foreach string p n
  let k = 0
  while k < 64
    set kk = "$&k"
    let switch_width = switch_width + @n.xladder.xm{$string}f{$kk}.nsg13_lv_pmos[w]
    let switch_gate = switch_gate + @n.xladder.xm{$string}f{$kk}.nsg13_lv_pmos[cgg]
    if k < 8
      let switch_width = switch_width + @n.xladder.xm{$string}c{$kk}.nsg13_lv_pmos[w]
      let switch_gate = switch_gate + @n.xladder.xm{$string}c{$kk}.nsg13_lv_pmos[cgg]
    end
    let k = k + 1
  end
end
let switch_width_um = switch_width * 1e6
let switch_gate_pf = switch_gate * 1e12
echo "switch_width_um = $&switch_width_um"
echo "switch_gate_pf = $&switch_gate_pf"

* each end through its 64 codes, the other at 32: the move of its end transition against code 32,
* and the selected path; path_ohm runs from the pin to the string's top (switches and trim taps),
* path_share from the bench's ideal source, so it counts the reference resistance as the string sees it.
* one op point a code from scratch: a dc sweep of the pins fell back to gmin stepping at most steps and
* once, at slow, to a transient op
* counters and results live in the const plot, because every op opens a plot of its own
set pin_high = $&v(tt5)
foreach end 1 0
  if $end = 1
    set side = top
    set string = p
    set pin = vtt
  else
    set side = bottom
    set string = n
    set pin = vtb
  end
  setplot const
  let level = vector(64)
  let path = vector(64)
  let share = vector(64)
  let code = 0
  let bit = 0
  let pin_volts = 0
  while const.code < 65
    let const.bit = 0
    while const.bit < 6
      set bit = "$&const.bit"
      let const.pin_volts = (floor(const.code / 2^const.bit) - 2 * floor(const.code / 2^(const.bit + 1))) * $pin_high
      if const.code = 64
        let const.pin_volts = (floor(32 / 2^const.bit) - 2 * floor(32 / 2^(const.bit + 1))) * $pin_high
      end
      alter {$pin}{$bit} $&const.pin_volts
      let const.bit = const.bit + 1
    end
    if const.code < 64
      op
      if $end = 1
        let const.level[const.code] = (v(rp63) - v(rn63)) / $lsbv
        let string_top = v(xladder.ph72)
        let current = (v(xladder.ph72) - v(rp64)) / $segment_p
      else
        let const.level[const.code] = (v(rp1) - v(rn1)) / $lsbv
        let string_top = v(xladder.nh72)
        let current = (v(xladder.nh72) - v(rn0)) / $segment_n
      end
      let const.path[const.code] = (v(vrefp) - string_top) / current
      let const.share[const.code] = (v(vrefp_s) - string_top) / (string_top - v(vrefn)) * 100
    end
    let const.code = const.code + 1
  end
  setplot const

  let move = level - level[32]
  let k = 0
  while k < 64
    set kk = "$&k"
    let m = move[k]
    echo "{$side}_move_code{$kk}_lsb = $&m"
    let k = k + 1
  end
  foreach c 0 32 63
    let ohm = path[$c]
    let pct = share[$c]
    echo "path_{$string}_ohm_code{$c} = $&ohm"
    echo "path_{$string}_share_code{$c}_pct = $&pct"
  end

  * steps toward each end's own direction: a higher TRIM_T code lowers the top, a higher TRIM_B code raises the bottom
  let steps = move[0,62] - move[1,63]
  let up = move[0]
  let down = -move[63]
  if $end = 0
    let steps = -steps
    let up = move[63]
    let down = -move[0]
  end
  let step_max = vecmax(abs(steps))
  let step_min = vecmin(steps)
  echo "trim_step_{$side}_lsb = $&step_max"
  echo "trim_step_min_{$side}_lsb = $&step_min"
  echo "trim_range_{$side}_up_lsb = $&up"
  echo "trim_range_{$side}_down_lsb = $&down"
end

* power-down: tap switches off, vcmo held by its divider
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
