cieflax array ends: threshold errors of the units next to the terminations (the array extracted, from the sign-off's netlist)

vdda vdda 0 {vdd}
vbsrc bsrc 0 {vdd}
ibias bsrc ibias 5u
ribias bsrc ibias 10meg
vpd pd 0 0
xbias ibias pd vbn vbp vddp vdda 0 bias

vrefp vrefp_s 0 0.952
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 0.428
rrefn vrefn_s vrefn 10
cvcmo vcmo 0 1p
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

* differential input about the ladder's own common mode
vd d 0 0
bhp vhp 0 v = v(vcmo) + 0.5 * v(d)
bhn vhn 0 v = v(vcmo) - 0.5 * v(d)
xarray vhp vhn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64
+ op0 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 op32 op33 op34 op35 op36 op37 op38 op39 op40 op41 op42 op43 op44 op45 op46 op47 op48 op49 op50 op51 op52 op53 op54 op55 op56 op57 op58 op59 op60 op61 op62 op63 op64
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 on64
+ vddp vbn vbp vddp 0 preamp_array

* a teraohm from every node to ground: with the array extracted, the operating point needed it
.option rshunt=1e12
* each unit's threshold against its own taps' difference, in lsb, where its output crosses zero on a
* 0.05 mV grid of the input. Each dc sweep starts from an op point solved from scratch (its plain newton
* attempt fails, so it goes straight to gmin stepping), and a crossing needs only the two grid points
* about it: so each window is first swept at 0.5 mV, every tenth grid point (units 1 and 2 share one
* sweep, 62 and 63 another), then each unit on the grid from one coarse step below the coarse pair
* about its crossing to one above (docs/notes/array-ends-bench-cost.md)
.option noopiter
.control
setplot const
let lo = vector(65)
let hi = vector(65)
foreach window 0 1 2
  if $window = 0
    dc vd -10m 10m 0.5m
    set units = ( 32 )
  end
  if $window = 1
    dc vd -0.40 -0.36 0.5m
    set units = ( 1 2 )
  end
  if $window = 2
    dc vd 0.36 0.40 0.5m
    set units = ( 63 62 )
  end
  foreach u $units
    let out = v(op{$u}) - v(on{$u})
    let k = 0
    let pair = -1
    while k < length(out) - 1
      if pair lt 0
        if out[k] * out[k + 1] le 0
          let pair = k
        end
      end
      let k = k + 1
    end
    let const.lo[$u] = v(d)[0] + (pair - 1) * 0.5m
    let const.hi[$u] = v(d)[0] + (pair + 2) * 0.5m
  end
end

foreach u 32 1 2 63 62
  let from = const.lo[$u]
  let to = const.hi[$u]
  dc vd $&from $&to 0.05m
  let out = v(op{$u}) - v(on{$u})
  meas dc at{$u} when out=0
  let error = (at{$u} - v(rp{$u})[0] + v(rn{$u})[0]) / 12.5m
  if $u = 32
    set centre = $&error
  end
  if $u = 1
    set first = $&error
  end
  if $u = 2
    set second = $&error
  end
  if $u = 63
    set last = $&error
  end
  if $u = 62
    set next = $&error
  end
end

let first = $first - $centre
let second = $second - $centre
let last = $last - $centre
let next = $next - $centre
let worst = abs(first)
if abs(second) gt worst
let worst = abs(second)
end
if abs(last) gt worst
let worst = abs(last)
end
if abs(next) gt worst
let worst = abs(next)
end
echo "centre_error_lsb = $centre"
echo "end_error_1_lsb = $&first"
echo "end_error_2_lsb = $&second"
echo "end_error_62_lsb = $&next"
echo "end_error_63_lsb = $&last"
echo "end_error_worst_lsb = $&worst"
.endc
.end
