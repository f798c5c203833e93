th bench: on-resistance, settling, hold drift, hd3 and power of the track-and-hold loaded by the preamp array
.include ../cir/preamp_array.sp
.include ../cir/th.sp
.param vcmo=0.66 half_lsb=6.25m fin=96.875meg

.subckt reference out level=0.66
vlevel in 0 {level}
rsource in out 1k
.ends reference

* supplies
vsup vdda 0 {vdd}
vron vddr 0 {vdd}
varray vddp 0 {vdd}
vclocksup vclk 0 {vddd}
vpd pd 0 0

* phi_trk from a clock inverter on vddd: track 2.9-5 ns of each 5 ns period, sampling at 5k ns
vclock ck 0 pulse({vddd} 0 2.9n 50p 50p 2.05n 5n)
rclock ck ckb 50
xclockp phi ckb vclk vclk sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xclockn phi ckb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the array's equalizer follows phi_trk by one inverter, as in clkgen
xeqp eqb phi vclk vclk sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xeqn eqb phi 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input: -fs, a full-scale step in the hold before 7.9 ns, +fs, then 31/64 fs from 12.8 ns
vstepp sp1 0 pwl(0 {vcmo-0.2} 7.75n {vcmo-0.2} 7.8n {vcmo+0.2} 12.75n {vcmo+0.2} 12.8n {vcmo})
vsinep sp sp1 sin(0 0.2 {fin} 12.8n 0 0)
vstepn sn1 0 pwl(0 {vcmo+0.2} 7.75n {vcmo+0.2} 7.8n {vcmo-0.2} 12.75n {vcmo-0.2} 12.8n {vcmo})
vsinen sn sn1 sin(0 -0.2 {fin} 12.8n 0 0)
rsourcep sp inp 25
rsourcen sn inn 25

xdut inp inn hp hn phi pd vdda 0 th

* load: the preamp array with its references, tails at 40 ua
vbnsource vbns 0 0.40
rbn vbns vbn 100
vbpsource vbps 0 0.58
rbp vbps vbp 100
xarray hp hn
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31 outp32 outp33 outp34 outp35 outp36 outp37 outp38 outp39 outp40 outp41 outp42 outp43 outp44 outp45 outp46 outp47 outp48 outp49 outp50 outp51 outp52 outp53 outp54 outp55 outp56 outp57 outp58 outp59 outp60 outp61 outp62 outp63 outp64
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 outn32 outn33 outn34 outn35 outn36 outn37 outn38 outn39 outn40 outn41 outn42 outn43 outn44 outn45 outn46 outn47 outn48 outn49 outn50 outn51 outn52 outn53 outn54 outn55 outn56 outn57 outn58 outn59 outn60 outn61 outn62 outn63 outn64
+ eqb vbn vbp vddp 0 preamp_array
xrp0 rp0 reference level={vcmo+(-34)*half_lsb}
xrn0 rn0 reference level={vcmo-(-34)*half_lsb}
xrp1 rp1 reference level={vcmo+(-31)*half_lsb}
xrn1 rn1 reference level={vcmo-(-31)*half_lsb}
xrp2 rp2 reference level={vcmo+(-30)*half_lsb}
xrn2 rn2 reference level={vcmo-(-30)*half_lsb}
xrp3 rp3 reference level={vcmo+(-29)*half_lsb}
xrn3 rn3 reference level={vcmo-(-29)*half_lsb}
xrp4 rp4 reference level={vcmo+(-28)*half_lsb}
xrn4 rn4 reference level={vcmo-(-28)*half_lsb}
xrp5 rp5 reference level={vcmo+(-27)*half_lsb}
xrn5 rn5 reference level={vcmo-(-27)*half_lsb}
xrp6 rp6 reference level={vcmo+(-26)*half_lsb}
xrn6 rn6 reference level={vcmo-(-26)*half_lsb}
xrp7 rp7 reference level={vcmo+(-25)*half_lsb}
xrn7 rn7 reference level={vcmo-(-25)*half_lsb}
xrp8 rp8 reference level={vcmo+(-24)*half_lsb}
xrn8 rn8 reference level={vcmo-(-24)*half_lsb}
xrp9 rp9 reference level={vcmo+(-23)*half_lsb}
xrn9 rn9 reference level={vcmo-(-23)*half_lsb}
xrp10 rp10 reference level={vcmo+(-22)*half_lsb}
xrn10 rn10 reference level={vcmo-(-22)*half_lsb}
xrp11 rp11 reference level={vcmo+(-21)*half_lsb}
xrn11 rn11 reference level={vcmo-(-21)*half_lsb}
xrp12 rp12 reference level={vcmo+(-20)*half_lsb}
xrn12 rn12 reference level={vcmo-(-20)*half_lsb}
xrp13 rp13 reference level={vcmo+(-19)*half_lsb}
xrn13 rn13 reference level={vcmo-(-19)*half_lsb}
xrp14 rp14 reference level={vcmo+(-18)*half_lsb}
xrn14 rn14 reference level={vcmo-(-18)*half_lsb}
xrp15 rp15 reference level={vcmo+(-17)*half_lsb}
xrn15 rn15 reference level={vcmo-(-17)*half_lsb}
xrp16 rp16 reference level={vcmo+(-16)*half_lsb}
xrn16 rn16 reference level={vcmo-(-16)*half_lsb}
xrp17 rp17 reference level={vcmo+(-15)*half_lsb}
xrn17 rn17 reference level={vcmo-(-15)*half_lsb}
xrp18 rp18 reference level={vcmo+(-14)*half_lsb}
xrn18 rn18 reference level={vcmo-(-14)*half_lsb}
xrp19 rp19 reference level={vcmo+(-13)*half_lsb}
xrn19 rn19 reference level={vcmo-(-13)*half_lsb}
xrp20 rp20 reference level={vcmo+(-12)*half_lsb}
xrn20 rn20 reference level={vcmo-(-12)*half_lsb}
xrp21 rp21 reference level={vcmo+(-11)*half_lsb}
xrn21 rn21 reference level={vcmo-(-11)*half_lsb}
xrp22 rp22 reference level={vcmo+(-10)*half_lsb}
xrn22 rn22 reference level={vcmo-(-10)*half_lsb}
xrp23 rp23 reference level={vcmo+(-9)*half_lsb}
xrn23 rn23 reference level={vcmo-(-9)*half_lsb}
xrp24 rp24 reference level={vcmo+(-8)*half_lsb}
xrn24 rn24 reference level={vcmo-(-8)*half_lsb}
xrp25 rp25 reference level={vcmo+(-7)*half_lsb}
xrn25 rn25 reference level={vcmo-(-7)*half_lsb}
xrp26 rp26 reference level={vcmo+(-6)*half_lsb}
xrn26 rn26 reference level={vcmo-(-6)*half_lsb}
xrp27 rp27 reference level={vcmo+(-5)*half_lsb}
xrn27 rn27 reference level={vcmo-(-5)*half_lsb}
xrp28 rp28 reference level={vcmo+(-4)*half_lsb}
xrn28 rn28 reference level={vcmo-(-4)*half_lsb}
xrp29 rp29 reference level={vcmo+(-3)*half_lsb}
xrn29 rn29 reference level={vcmo-(-3)*half_lsb}
xrp30 rp30 reference level={vcmo+(-2)*half_lsb}
xrn30 rn30 reference level={vcmo-(-2)*half_lsb}
xrp31 rp31 reference level={vcmo+(-1)*half_lsb}
xrn31 rn31 reference level={vcmo-(-1)*half_lsb}
xrp32 rp32 reference level={vcmo+(0)*half_lsb}
xrn32 rn32 reference level={vcmo-(0)*half_lsb}
xrp33 rp33 reference level={vcmo+(1)*half_lsb}
xrn33 rn33 reference level={vcmo-(1)*half_lsb}
xrp34 rp34 reference level={vcmo+(2)*half_lsb}
xrn34 rn34 reference level={vcmo-(2)*half_lsb}
xrp35 rp35 reference level={vcmo+(3)*half_lsb}
xrn35 rn35 reference level={vcmo-(3)*half_lsb}
xrp36 rp36 reference level={vcmo+(4)*half_lsb}
xrn36 rn36 reference level={vcmo-(4)*half_lsb}
xrp37 rp37 reference level={vcmo+(5)*half_lsb}
xrn37 rn37 reference level={vcmo-(5)*half_lsb}
xrp38 rp38 reference level={vcmo+(6)*half_lsb}
xrn38 rn38 reference level={vcmo-(6)*half_lsb}
xrp39 rp39 reference level={vcmo+(7)*half_lsb}
xrn39 rn39 reference level={vcmo-(7)*half_lsb}
xrp40 rp40 reference level={vcmo+(8)*half_lsb}
xrn40 rn40 reference level={vcmo-(8)*half_lsb}
xrp41 rp41 reference level={vcmo+(9)*half_lsb}
xrn41 rn41 reference level={vcmo-(9)*half_lsb}
xrp42 rp42 reference level={vcmo+(10)*half_lsb}
xrn42 rn42 reference level={vcmo-(10)*half_lsb}
xrp43 rp43 reference level={vcmo+(11)*half_lsb}
xrn43 rn43 reference level={vcmo-(11)*half_lsb}
xrp44 rp44 reference level={vcmo+(12)*half_lsb}
xrn44 rn44 reference level={vcmo-(12)*half_lsb}
xrp45 rp45 reference level={vcmo+(13)*half_lsb}
xrn45 rn45 reference level={vcmo-(13)*half_lsb}
xrp46 rp46 reference level={vcmo+(14)*half_lsb}
xrn46 rn46 reference level={vcmo-(14)*half_lsb}
xrp47 rp47 reference level={vcmo+(15)*half_lsb}
xrn47 rn47 reference level={vcmo-(15)*half_lsb}
xrp48 rp48 reference level={vcmo+(16)*half_lsb}
xrn48 rn48 reference level={vcmo-(16)*half_lsb}
xrp49 rp49 reference level={vcmo+(17)*half_lsb}
xrn49 rn49 reference level={vcmo-(17)*half_lsb}
xrp50 rp50 reference level={vcmo+(18)*half_lsb}
xrn50 rn50 reference level={vcmo-(18)*half_lsb}
xrp51 rp51 reference level={vcmo+(19)*half_lsb}
xrn51 rn51 reference level={vcmo-(19)*half_lsb}
xrp52 rp52 reference level={vcmo+(20)*half_lsb}
xrn52 rn52 reference level={vcmo-(20)*half_lsb}
xrp53 rp53 reference level={vcmo+(21)*half_lsb}
xrn53 rn53 reference level={vcmo-(21)*half_lsb}
xrp54 rp54 reference level={vcmo+(22)*half_lsb}
xrn54 rn54 reference level={vcmo-(22)*half_lsb}
xrp55 rp55 reference level={vcmo+(23)*half_lsb}
xrn55 rn55 reference level={vcmo-(23)*half_lsb}
xrp56 rp56 reference level={vcmo+(24)*half_lsb}
xrn56 rn56 reference level={vcmo-(24)*half_lsb}
xrp57 rp57 reference level={vcmo+(25)*half_lsb}
xrn57 rn57 reference level={vcmo-(25)*half_lsb}
xrp58 rp58 reference level={vcmo+(26)*half_lsb}
xrn58 rn58 reference level={vcmo-(26)*half_lsb}
xrp59 rp59 reference level={vcmo+(27)*half_lsb}
xrn59 rn59 reference level={vcmo-(27)*half_lsb}
xrp60 rp60 reference level={vcmo+(28)*half_lsb}
xrn60 rn60 reference level={vcmo-(28)*half_lsb}
xrp61 rp61 reference level={vcmo+(29)*half_lsb}
xrn61 rn61 reference level={vcmo-(29)*half_lsb}
xrp62 rp62 reference level={vcmo+(30)*half_lsb}
xrn62 rn62 reference level={vcmo-(30)*half_lsb}
xrp63 rp63 reference level={vcmo+(31)*half_lsb}
xrn63 rn63 reference level={vcmo-(31)*half_lsb}
xrp64 rp64 reference level={vcmo+(34)*half_lsb}
xrn64 rn64 reference level={vcmo-(34)*half_lsb}

* on-resistance: copies at the input extremes and at mid-scale, 200 ua drawn through each switch
vtop rtop 0 {vcmo+0.2}
vbottom rbottom 0 {vcmo-0.2}
vmid rmid 0 {vcmo}
rtopsource rtop rinp 25
rbottomsource rbottom rinn 25
rmidsourcep rmid rminp 25
rmidsourcen rmid rminn 25
xextremes rinp rinn rhp rhn phi pd vddr 0 th
xmid rminp rminn rmhp rmhn phi pd vddr 0 th
vsinktop sinktop 0 {vcmo}
vsinkbottom sinkbottom 0 {vcmo-0.4}
vsinkmid sinkmid 0 {vcmo-0.2}
rsinktop rhp sinktop 1k
rsinkbottom rhn sinkbottom 1k
rsinkmidp rmhp sinkmid 1k
rsinkmidn rmhn sinkmid 1k

* defined start: the hold nodes float in hold
.ic v(hp)={vcmo-0.2} v(hn)={vcmo+0.2}
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(phi) v(hp) v(hn) v(inp) v(inn) v(sp) v(sn) i(vsup) v(vdda) v(vclk) v(rmid)
+ v(rinp) v(rinn) v(rhp) v(rhn) v(rminp) v(rminn) v(rmhp) v(rmhn)
+ v(xdut.xsp.gate) v(xdut.xsp.top) v(xdut.xsp.bottom) v(xdut.xsp.pass) v(xdut.xsp.discharge)
+ v(xdut.xsn.gate) v(xdut.xsn.top) v(xdut.xsn.bottom) v(xdut.xsn.pass) v(xdut.xsn.discharge)
+ v(xdut.xsp.pass_x) v(xdut.xsn.pass_x) v(xdut.enable_b) v(xdut.phi_b)
tran 20p 183n
let half = v(vclk)[0] / 2
let gateoff = 0.1
let common = v(rmid)[0]
let vd = v(hp) - v(hn)
let failed = 0

* on-resistance at the end of the second track
meas tran vinpt find v(rinp) at=9.95n
meas tran vhpt find v(rhp) at=9.95n
meas tran vinnt find v(rinn) at=9.95n
meas tran vhnt find v(rhn) at=9.95n
meas tran vinmt find v(rminp) at=9.95n
meas tran vhmt find v(rmhp) at=9.95n
let ron_top = (vinpt - vhpt) / ((vhpt - common) / 1k)
let ron_bottom = (vinnt - vhnt) / ((vhnt - common + 0.4) / 1k)
let ron_mid = (vinmt - vhmt) / ((vhmt - common + 0.2) / 1k)
let ron_ohm = ron_top
if ron_bottom gt ron_ohm
  let ron_ohm = ron_bottom
end
if ron_mid gt ron_ohm
  let ron_ohm = ron_mid
end

* settling of the full-scale step, from phi_trk rising at 7.9 ns
meas tran ttrack when v(phi)=$&half rise=2
meas tran tsample when v(phi)=$&half fall=2
let error = abs(vd - (v(sp) - v(sn)))
meas tran errorend find error at=$&tsample
let tbudget = ttrack + 1.65n
meas tran errorbudget find error at=$&tbudget
let settle_error_mv = errorbudget * 1e3
if errorend lt 1.25m
  meas tran tsettled when error=1.25m fall=last from=$&ttrack to=$&tsample
  let settle_ps = (tsettled - ttrack) * 1e12
else
  echo "settle_ps not reached: error at the end of track" $&errorend
end

* hold drift: largest change of the held difference over 2.5 ns from the switch gate's fall below 0.1 v
let drift = 0
let edges = vector(35)
let opens = vector(35)
let edge = 0
while edge lt 35
  let tlate = edge * 5n + 4.5n
  let tedge = -1
  let topen = -1
  meas tran tedge when v(phi)=$&half fall=1 td=$&tlate
  meas tran topen when v(xdut.xsp.gate)=$&gateoff fall=1 td=$&tlate
  if tedge lt 0 or topen lt tedge or topen gt tedge + 0.5n
    let failed = failed + 1
  end
  let edges[edge] = tedge
  let opens[edge] = topen
  let edge = edge + 1
end
let edge = 0
while edge lt 35
  let tfrom = opens[edge]
  let tto = opens[edge] + 2.5n
  meas tran heldstart find vd at=$&tfrom
  meas tran heldmax max vd from=$&tfrom to=$&tto
  meas tran heldmin min vd from=$&tfrom to=$&tto
  if heldmax - heldstart gt drift
    let drift = heldmax - heldstart
  end
  if heldstart - heldmin gt drift
    let drift = heldstart - heldmin
  end
  let edge = edge + 1
end
let drift_mv = drift * 1e3

* hd3: 32 held samples, 2.5 ns after the edges from 20 ns; the record is odd-symmetric, so
* samples k and k+32 of the coherent 64-point record differ only in sign and bins 31 and 29 need only these
let samples = vector(32)
let index = 0
while index lt 32
  let tread = edges[index + 3] + 2.5n
  let held = 1e3
  meas tran held find vd at=$&tread
  if held gt 1
    let failed = failed + 1
  end
  let samples[index] = held
  let index = index + 1
end
let phase = 2 * pi * vector(32) / 64
let fundamental = sqrt(mean(samples * cos(31 * phase))^2 + mean(samples * sin(31 * phase))^2)
let third = sqrt(mean(samples * cos(29 * phase))^2 + mean(samples * sin(29 * phase))^2)
let hd3_dbc = 20 * log10(third / fundamental)

* power over the 32 sampled periods
meas tran supply avg i(vsup) from=20n to=180n
let power_uw = -supply * v(vdda)[0] * 1e6

* stress: gate-source, gate-drain and drain-source of every switch device; gate-bulk apart
let stress = 0
let gatebulk = 0
foreach side p n
  let g = v(xdut.xs{$side}.gate)
  let t = v(xdut.xs{$side}.top)
  let b = v(xdut.xs{$side}.bottom)
  let p = v(xdut.xs{$side}.pass)
  let x = v(xdut.xs{$side}.pass_x)
  let d = v(xdut.xs{$side}.discharge)
  let i = v(in{$side})
  let o = v(h{$side})
  let a = v(vdda)
  let e = v(xdut.enable_b)
  let h = v(phi)
  let worst = abs(g - i)
  let worst = worst + (abs(g - o) gt worst) * (abs(g - o) - worst)
  let worst = worst + (abs(i - o) gt worst) * (abs(i - o) - worst)
  let worst = worst + (abs(t - g) gt worst) * (abs(t - g) - worst)
  let worst = worst + (abs(g - a) gt worst) * (abs(g - a) - worst)
  let worst = worst + (abs(t - a) gt worst) * (abs(t - a) - worst)
  let worst = worst + (abs(b - e) gt worst) * (abs(b - e) - worst)
  let worst = worst + (abs(b) gt worst) * (abs(b) - worst)
  let worst = worst + (abs(g - p) gt worst) * (abs(g - p) - worst)
  let worst = worst + (abs(t - p) gt worst) * (abs(t - p) - worst)
  let worst = worst + (abs(g - b) gt worst) * (abs(g - b) - worst)
  let worst = worst + (abs(b - i) gt worst) * (abs(b - i) - worst)
  let worst = worst + (abs(e - i) gt worst) * (abs(e - i) - worst)
  let worst = worst + (abs(p - h) gt worst) * (abs(p - h) - worst)
  let worst = worst + (abs(h - x) gt worst) * (abs(h - x) - worst)
  let worst = worst + (abs(p - x) gt worst) * (abs(p - x) - worst)
  let worst = worst + (abs(x - a) gt worst) * (abs(x - a) - worst)
  let worst = worst + (abs(x - b) gt worst) * (abs(x - b) - worst)
  let worst = worst + (abs(p - b) gt worst) * (abs(p - b) - worst)
  let worst = worst + (abs(p - a) gt worst) * (abs(p - a) - worst)
  let worst = worst + (abs(a - d) gt worst) * (abs(a - d) - worst)
  let worst = worst + (abs(g - d) gt worst) * (abs(g - d) - worst)
  let worst = worst + (abs(d - e) gt worst) * (abs(d - e) - worst)
  let worst = worst + (abs(d) gt worst) * (abs(d) - worst)
  if vecmax(worst) gt stress
    let stress = vecmax(worst)
  end
  if vecmax(g) gt gatebulk
    let gatebulk = vecmax(g)
  end
end
let stress_v = stress
let gate_bulk_v = gatebulk

if failed gt 0
  echo "th bench: a sampling edge or a held sample was not found, no figures printed"
else
  print ron_ohm ron_top ron_mid ron_bottom
  if errorend lt 1.25m
    print settle_ps
  end
  print settle_error_mv drift_mv hd3_dbc power_uw stress_v gate_bulk_v
end
.endc
.end
