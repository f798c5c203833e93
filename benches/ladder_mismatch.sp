cieflax reference ladder with mismatch: each transition's error from the line through the end transitions (schematic)
.include ../cir/ladder.sp

vdda vdda 0 {vdd}
vrefp vrefp_s 0 0.952
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 0.428
rrefn vrefn_s vrefn 10
vpd pd 0 {vddd*sleep}
.param sleep=0
cvcmo vcmo 0 1p

* the decoders defeat the op point's first plain newton attempt, so it goes straight to gmin stepping
.option noopiter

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
op
* thresholds of units 1..63 against the straight line through units 1 and 63, which the trim sets
let bottom = v(rp1) - v(rn1)
let top = v(rp63) - v(rn63)
let worst = 0
let k = 2
while k < 63
  let threshold = v(rp$&k) - v(rn$&k)
  let error_mv = (threshold - bottom - (top - bottom) * (k - 1) / 62) * 1000
  if k = 32
    echo "tap32_error_mv = $&error_mv"
  end
  if abs(error_mv) > worst
    let worst = abs(error_mv)
  end
  let k = k + 1
end
echo "tap_error_worst_mv = $&worst"
.endc
.end
