bias bench: the bias driving the preamp array (extracted, from the sign-off's netlist) through a power-down release
.include ../cir/bias.sp
.param vcmo=0.66
vdda vdda 0 {vdd}
* 5 ua reference from the bench, pushed into IBIAS
ibias vdda ibias 5u
ribias vdda ibias 10meg
* power-down 20 ns, then released; the dc value is the released state for op and ac
vpd pdsource 0 dc 0 pulse({vddd} 0 20n 50p 50p 1 2)
rpd pdsource pd 50
xbias ibias pd vbn vbp vddp vdda 0 bias
* array current through a zero source
vsense vddp vdda_array 0
* current probe for the vbn impedance, no dc
iprobe 0 vbn dc 0 ac 1
* hold nodes at vcmo through 25 ohm
vhold hold 0 {vcmo}
rhp hold vhp 25
rhn hold vhn 25
* references from the ladder taps through 1 kohm
vrp0 sp0 0 {vcmo+(0-32)*6.25m}
rrp0 sp0 rp0 1k
vrn0 sn0 0 {vcmo-(0-32)*6.25m}
rrn0 sn0 rn0 1k
vrp1 sp1 0 {vcmo+(1-32)*6.25m}
rrp1 sp1 rp1 1k
vrn1 sn1 0 {vcmo-(1-32)*6.25m}
rrn1 sn1 rn1 1k
vrp2 sp2 0 {vcmo+(2-32)*6.25m}
rrp2 sp2 rp2 1k
vrn2 sn2 0 {vcmo-(2-32)*6.25m}
rrn2 sn2 rn2 1k
vrp3 sp3 0 {vcmo+(3-32)*6.25m}
rrp3 sp3 rp3 1k
vrn3 sn3 0 {vcmo-(3-32)*6.25m}
rrn3 sn3 rn3 1k
vrp4 sp4 0 {vcmo+(4-32)*6.25m}
rrp4 sp4 rp4 1k
vrn4 sn4 0 {vcmo-(4-32)*6.25m}
rrn4 sn4 rn4 1k
vrp5 sp5 0 {vcmo+(5-32)*6.25m}
rrp5 sp5 rp5 1k
vrn5 sn5 0 {vcmo-(5-32)*6.25m}
rrn5 sn5 rn5 1k
vrp6 sp6 0 {vcmo+(6-32)*6.25m}
rrp6 sp6 rp6 1k
vrn6 sn6 0 {vcmo-(6-32)*6.25m}
rrn6 sn6 rn6 1k
vrp7 sp7 0 {vcmo+(7-32)*6.25m}
rrp7 sp7 rp7 1k
vrn7 sn7 0 {vcmo-(7-32)*6.25m}
rrn7 sn7 rn7 1k
vrp8 sp8 0 {vcmo+(8-32)*6.25m}
rrp8 sp8 rp8 1k
vrn8 sn8 0 {vcmo-(8-32)*6.25m}
rrn8 sn8 rn8 1k
vrp9 sp9 0 {vcmo+(9-32)*6.25m}
rrp9 sp9 rp9 1k
vrn9 sn9 0 {vcmo-(9-32)*6.25m}
rrn9 sn9 rn9 1k
vrp10 sp10 0 {vcmo+(10-32)*6.25m}
rrp10 sp10 rp10 1k
vrn10 sn10 0 {vcmo-(10-32)*6.25m}
rrn10 sn10 rn10 1k
vrp11 sp11 0 {vcmo+(11-32)*6.25m}
rrp11 sp11 rp11 1k
vrn11 sn11 0 {vcmo-(11-32)*6.25m}
rrn11 sn11 rn11 1k
vrp12 sp12 0 {vcmo+(12-32)*6.25m}
rrp12 sp12 rp12 1k
vrn12 sn12 0 {vcmo-(12-32)*6.25m}
rrn12 sn12 rn12 1k
vrp13 sp13 0 {vcmo+(13-32)*6.25m}
rrp13 sp13 rp13 1k
vrn13 sn13 0 {vcmo-(13-32)*6.25m}
rrn13 sn13 rn13 1k
vrp14 sp14 0 {vcmo+(14-32)*6.25m}
rrp14 sp14 rp14 1k
vrn14 sn14 0 {vcmo-(14-32)*6.25m}
rrn14 sn14 rn14 1k
vrp15 sp15 0 {vcmo+(15-32)*6.25m}
rrp15 sp15 rp15 1k
vrn15 sn15 0 {vcmo-(15-32)*6.25m}
rrn15 sn15 rn15 1k
vrp16 sp16 0 {vcmo+(16-32)*6.25m}
rrp16 sp16 rp16 1k
vrn16 sn16 0 {vcmo-(16-32)*6.25m}
rrn16 sn16 rn16 1k
vrp17 sp17 0 {vcmo+(17-32)*6.25m}
rrp17 sp17 rp17 1k
vrn17 sn17 0 {vcmo-(17-32)*6.25m}
rrn17 sn17 rn17 1k
vrp18 sp18 0 {vcmo+(18-32)*6.25m}
rrp18 sp18 rp18 1k
vrn18 sn18 0 {vcmo-(18-32)*6.25m}
rrn18 sn18 rn18 1k
vrp19 sp19 0 {vcmo+(19-32)*6.25m}
rrp19 sp19 rp19 1k
vrn19 sn19 0 {vcmo-(19-32)*6.25m}
rrn19 sn19 rn19 1k
vrp20 sp20 0 {vcmo+(20-32)*6.25m}
rrp20 sp20 rp20 1k
vrn20 sn20 0 {vcmo-(20-32)*6.25m}
rrn20 sn20 rn20 1k
vrp21 sp21 0 {vcmo+(21-32)*6.25m}
rrp21 sp21 rp21 1k
vrn21 sn21 0 {vcmo-(21-32)*6.25m}
rrn21 sn21 rn21 1k
vrp22 sp22 0 {vcmo+(22-32)*6.25m}
rrp22 sp22 rp22 1k
vrn22 sn22 0 {vcmo-(22-32)*6.25m}
rrn22 sn22 rn22 1k
vrp23 sp23 0 {vcmo+(23-32)*6.25m}
rrp23 sp23 rp23 1k
vrn23 sn23 0 {vcmo-(23-32)*6.25m}
rrn23 sn23 rn23 1k
vrp24 sp24 0 {vcmo+(24-32)*6.25m}
rrp24 sp24 rp24 1k
vrn24 sn24 0 {vcmo-(24-32)*6.25m}
rrn24 sn24 rn24 1k
vrp25 sp25 0 {vcmo+(25-32)*6.25m}
rrp25 sp25 rp25 1k
vrn25 sn25 0 {vcmo-(25-32)*6.25m}
rrn25 sn25 rn25 1k
vrp26 sp26 0 {vcmo+(26-32)*6.25m}
rrp26 sp26 rp26 1k
vrn26 sn26 0 {vcmo-(26-32)*6.25m}
rrn26 sn26 rn26 1k
vrp27 sp27 0 {vcmo+(27-32)*6.25m}
rrp27 sp27 rp27 1k
vrn27 sn27 0 {vcmo-(27-32)*6.25m}
rrn27 sn27 rn27 1k
vrp28 sp28 0 {vcmo+(28-32)*6.25m}
rrp28 sp28 rp28 1k
vrn28 sn28 0 {vcmo-(28-32)*6.25m}
rrn28 sn28 rn28 1k
vrp29 sp29 0 {vcmo+(29-32)*6.25m}
rrp29 sp29 rp29 1k
vrn29 sn29 0 {vcmo-(29-32)*6.25m}
rrn29 sn29 rn29 1k
vrp30 sp30 0 {vcmo+(30-32)*6.25m}
rrp30 sp30 rp30 1k
vrn30 sn30 0 {vcmo-(30-32)*6.25m}
rrn30 sn30 rn30 1k
vrp31 sp31 0 {vcmo+(31-32)*6.25m}
rrp31 sp31 rp31 1k
vrn31 sn31 0 {vcmo-(31-32)*6.25m}
rrn31 sn31 rn31 1k
vrp32 sp32 0 {vcmo+(32-32)*6.25m}
rrp32 sp32 rp32 1k
vrn32 sn32 0 {vcmo-(32-32)*6.25m}
rrn32 sn32 rn32 1k
vrp33 sp33 0 {vcmo+(33-32)*6.25m}
rrp33 sp33 rp33 1k
vrn33 sn33 0 {vcmo-(33-32)*6.25m}
rrn33 sn33 rn33 1k
vrp34 sp34 0 {vcmo+(34-32)*6.25m}
rrp34 sp34 rp34 1k
vrn34 sn34 0 {vcmo-(34-32)*6.25m}
rrn34 sn34 rn34 1k
vrp35 sp35 0 {vcmo+(35-32)*6.25m}
rrp35 sp35 rp35 1k
vrn35 sn35 0 {vcmo-(35-32)*6.25m}
rrn35 sn35 rn35 1k
vrp36 sp36 0 {vcmo+(36-32)*6.25m}
rrp36 sp36 rp36 1k
vrn36 sn36 0 {vcmo-(36-32)*6.25m}
rrn36 sn36 rn36 1k
vrp37 sp37 0 {vcmo+(37-32)*6.25m}
rrp37 sp37 rp37 1k
vrn37 sn37 0 {vcmo-(37-32)*6.25m}
rrn37 sn37 rn37 1k
vrp38 sp38 0 {vcmo+(38-32)*6.25m}
rrp38 sp38 rp38 1k
vrn38 sn38 0 {vcmo-(38-32)*6.25m}
rrn38 sn38 rn38 1k
vrp39 sp39 0 {vcmo+(39-32)*6.25m}
rrp39 sp39 rp39 1k
vrn39 sn39 0 {vcmo-(39-32)*6.25m}
rrn39 sn39 rn39 1k
vrp40 sp40 0 {vcmo+(40-32)*6.25m}
rrp40 sp40 rp40 1k
vrn40 sn40 0 {vcmo-(40-32)*6.25m}
rrn40 sn40 rn40 1k
vrp41 sp41 0 {vcmo+(41-32)*6.25m}
rrp41 sp41 rp41 1k
vrn41 sn41 0 {vcmo-(41-32)*6.25m}
rrn41 sn41 rn41 1k
vrp42 sp42 0 {vcmo+(42-32)*6.25m}
rrp42 sp42 rp42 1k
vrn42 sn42 0 {vcmo-(42-32)*6.25m}
rrn42 sn42 rn42 1k
vrp43 sp43 0 {vcmo+(43-32)*6.25m}
rrp43 sp43 rp43 1k
vrn43 sn43 0 {vcmo-(43-32)*6.25m}
rrn43 sn43 rn43 1k
vrp44 sp44 0 {vcmo+(44-32)*6.25m}
rrp44 sp44 rp44 1k
vrn44 sn44 0 {vcmo-(44-32)*6.25m}
rrn44 sn44 rn44 1k
vrp45 sp45 0 {vcmo+(45-32)*6.25m}
rrp45 sp45 rp45 1k
vrn45 sn45 0 {vcmo-(45-32)*6.25m}
rrn45 sn45 rn45 1k
vrp46 sp46 0 {vcmo+(46-32)*6.25m}
rrp46 sp46 rp46 1k
vrn46 sn46 0 {vcmo-(46-32)*6.25m}
rrn46 sn46 rn46 1k
vrp47 sp47 0 {vcmo+(47-32)*6.25m}
rrp47 sp47 rp47 1k
vrn47 sn47 0 {vcmo-(47-32)*6.25m}
rrn47 sn47 rn47 1k
vrp48 sp48 0 {vcmo+(48-32)*6.25m}
rrp48 sp48 rp48 1k
vrn48 sn48 0 {vcmo-(48-32)*6.25m}
rrn48 sn48 rn48 1k
vrp49 sp49 0 {vcmo+(49-32)*6.25m}
rrp49 sp49 rp49 1k
vrn49 sn49 0 {vcmo-(49-32)*6.25m}
rrn49 sn49 rn49 1k
vrp50 sp50 0 {vcmo+(50-32)*6.25m}
rrp50 sp50 rp50 1k
vrn50 sn50 0 {vcmo-(50-32)*6.25m}
rrn50 sn50 rn50 1k
vrp51 sp51 0 {vcmo+(51-32)*6.25m}
rrp51 sp51 rp51 1k
vrn51 sn51 0 {vcmo-(51-32)*6.25m}
rrn51 sn51 rn51 1k
vrp52 sp52 0 {vcmo+(52-32)*6.25m}
rrp52 sp52 rp52 1k
vrn52 sn52 0 {vcmo-(52-32)*6.25m}
rrn52 sn52 rn52 1k
vrp53 sp53 0 {vcmo+(53-32)*6.25m}
rrp53 sp53 rp53 1k
vrn53 sn53 0 {vcmo-(53-32)*6.25m}
rrn53 sn53 rn53 1k
vrp54 sp54 0 {vcmo+(54-32)*6.25m}
rrp54 sp54 rp54 1k
vrn54 sn54 0 {vcmo-(54-32)*6.25m}
rrn54 sn54 rn54 1k
vrp55 sp55 0 {vcmo+(55-32)*6.25m}
rrp55 sp55 rp55 1k
vrn55 sn55 0 {vcmo-(55-32)*6.25m}
rrn55 sn55 rn55 1k
vrp56 sp56 0 {vcmo+(56-32)*6.25m}
rrp56 sp56 rp56 1k
vrn56 sn56 0 {vcmo-(56-32)*6.25m}
rrn56 sn56 rn56 1k
vrp57 sp57 0 {vcmo+(57-32)*6.25m}
rrp57 sp57 rp57 1k
vrn57 sn57 0 {vcmo-(57-32)*6.25m}
rrn57 sn57 rn57 1k
vrp58 sp58 0 {vcmo+(58-32)*6.25m}
rrp58 sp58 rp58 1k
vrn58 sn58 0 {vcmo-(58-32)*6.25m}
rrn58 sn58 rn58 1k
vrp59 sp59 0 {vcmo+(59-32)*6.25m}
rrp59 sp59 rp59 1k
vrn59 sn59 0 {vcmo-(59-32)*6.25m}
rrn59 sn59 rn59 1k
vrp60 sp60 0 {vcmo+(60-32)*6.25m}
rrp60 sp60 rp60 1k
vrn60 sn60 0 {vcmo-(60-32)*6.25m}
rrn60 sn60 rn60 1k
vrp61 sp61 0 {vcmo+(61-32)*6.25m}
rrp61 sp61 rp61 1k
vrn61 sn61 0 {vcmo-(61-32)*6.25m}
rrn61 sn61 rn61 1k
vrp62 sp62 0 {vcmo+(62-32)*6.25m}
rrp62 sp62 rp62 1k
vrn62 sn62 0 {vcmo-(62-32)*6.25m}
rrn62 sn62 rn62 1k
vrp63 sp63 0 {vcmo+(63-32)*6.25m}
rrp63 sp63 rp63 1k
vrn63 sn63 0 {vcmo-(63-32)*6.25m}
rrn63 sn63 rn63 1k
vrp64 sp64 0 {vcmo+(64-32)*6.25m}
rrp64 sp64 rp64 1k
vrn64 sn64 0 {vcmo-(64-32)*6.25m}
rrn64 sn64 rn64 1k
xarray vhp vhn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64 outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31 outp32 outp33 outp34 outp35 outp36 outp37 outp38 outp39 outp40 outp41 outp42 outp43 outp44 outp45 outp46 outp47 outp48 outp49 outp50 outp51 outp52 outp53 outp54 outp55 outp56 outp57 outp58 outp59 outp60 outp61 outp62 outp63 outp64 outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 outn32 outn33 outn34 outn35 outn36 outn37 outn38 outn39 outn40 outn41 outn42 outn43 outn44 outn45 outn46 outn47 outn48 outn49 outn50 outn51 outn52 outn53 outn54 outn55 outn56 outn57 outn58 outn59 outn60 outn61 outn62 outn63 outn64 vdda_array vbn vbp vdda_array 0 preamp_array
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let array_ma = i(vsense) * 1e3
let power_mw = (v(vdda) * -i(vdda) - v(vddp) * i(vsense)) * 1e3
set array_ma = $&array_ma
set vbn_v = $&v(vbn)
set vbp_v = $&v(vbp)
set vddp_v = $&v(vddp)
set power_mw = $&power_mw
set ifinal = $&i(vsense)
ac dec 20 1k 10g
let zbn = mag(v(vbn))
let zcorner = zbn[0] / sqrt(2)
let fcorner = -1
meas ac fcorner when zbn = zcorner fall=1
let vbn_tau_ns = 1e9 / (2 * pi * fcorner)
set fcorner = $&fcorner
set vbn_tau_ns = $&vbn_tau_ns
save i(vsense) i(vdda) v(vbn) v(vddp) v(vbp) v(pd)
* a 100 ps print step and 150 ns: the recovery is read to 1 % of a current that settles within about
* 50 ns, and the extracted array makes each time point dear
tran 100p 150n
let excursion = abs(v(vbn) - $vbn_v)
let upper = 1.01 * $ifinal
let lower = 0.99 * $ifinal
let pdavg = 1
let pdarray = 1
let iend = 0
let vbnpeak = -1
let tlower = -1
let tupper = 0
meas tran pdavg avg i(vdda) from=5n to=19n
meas tran pdarray avg i(vsense) from=5n to=19n
meas tran iend avg i(vsense) from=140n to=150n
meas tran vbnpeak max excursion from=20n to=150n
meas tran tlower when i(vsense) = lower cross=last
meas tran tupper when i(vsense) = upper cross=last
let pd_current_ua = -pdavg * 1e6
let pd_bias_ua = (-pdavg - pdarray) * 1e6
let settled = abs(iend / $ifinal - 1) lt 0.01
let vbn_excursion_mv = vbnpeak * 1e3
let recovery_ns = tlower
if tupper > tlower
  let recovery_ns = tupper
end
let recovery_ns = (recovery_ns - 20n) * 1e9
echo "array_ma = $array_ma"
echo "vbn_v = $vbn_v"
echo "vbp_v = $vbp_v"
echo "vddp_v = $vddp_v"
echo "power_mw = $power_mw"
if pdavg < 0
  echo "pd_current_ua = $&pd_current_ua"
  echo "pd_bias_ua = $&pd_bias_ua"
else
  echo "error: no power-down current"
end
if vbnpeak > 0
  echo "vbn_excursion_mv = $&vbn_excursion_mv"
else
  echo "error: no vbn excursion"
end
if tlower > 20n
  if settled
    echo "recovery_ns = $&recovery_ns"
  else
    echo "error: array current not within 1 % of its final value at the end of the run"
  end
else
  echo "error: array current never reached 99 % of its final value"
end
if $fcorner > 0
  echo "vbn_tau_ns = $vbn_tau_ns"
else
  echo "error: no vbn corner frequency"
end
.endc
.end
