th bench: on-resistance, settling, input charge, hold drift, hd3, stress and power of the track-and-hold loaded by the preamp array
.include ../cir/preamp.sp
* the array with its extraction's wire loads: the extracted array made this bench run over an hour a corner
.include ../cir/preamp_array_wl.sp
.param start_common=0.69 fin=96.875meg

* supplies: the t/h alone on vsup, so its power is read there
vsup vdda 0 {vdd}
vron vddr 0 {vdd}
varray vddl 0 {vdd}
vclocksup vclk 0 {vdd}
vpd pd 0 0

* bias block from a 5 ua sink, as in the converter
vbiassup vbias 0 {vdd}
ibias vbias ibias 5u
ribias vbias ibias 10meg
xbias ibias pd vbn vbp vddp vddl 0 bias

* ladder at mid trim (code 32), references through 10 ohm
vrefpsource vrefps 0 0.952
rrefp vrefps vrefp 10
vrefnsource vrefns 0 0.428
rrefn vrefns vrefn 10
xladder vrefp vrefn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64
+ 0 0 0 0 0 vddl 0 0 0 0 0 vddl pd vcmo vddl 0 ladder
xcvcmo vcmo 0 cparasitic c=1p

* phi_trk as clkgen makes it on vdda: a nand stage, then a 12u/20u inverter; eqb one inverter later.
* track 2.9-4.95 ns of each 5 ns period; the ron copies have their own last stage
vclock ck 0 pulse(0 {vdd} 2.9n 50p 50p 1.95n 5n)
rclock ck ckr 50
xnandp tn ckr vclk vclk sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnandn tn ckr tnx 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnandm tnx vclk 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xphip phi tn vclk vclk sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xphin phi tn 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xeqp eqb phi vclk vclk sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xeqn eqb phi 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xphirp phir tn vclk vclk sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xphirn phir tn 0 0 sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* input about the ladder's vcmo, 25 ohm a side: -fs for two tracks, +fs from 12.8 ns (a full-scale
* step in the hold before the third track), then 31/64 fs from 17.8 ns
vstep sig1 0 pwl(0 -0.4 12.75n -0.4 12.8n 0.4 17.75n 0.4 17.8n 0)
vsine sig sig1 sin(0 0.4 {fin} 17.8n 0 0)
binp inpb 0 v = v(vcmo) + 0.5 * v(sig)
binn innb 0 v = v(vcmo) - 0.5 * v(sig)
vsensep inpb inpr 0
vsensen innb innr 0
rsourcep inpr inp 25
rsourcen innr inn 25

xdut inp inn hp hn phi pd vdda 0 th

* load: the preamp array, with the wiring of its extraction (690 ff on each hold line), on the bias
* block and the ladder
xarray hp hn
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rp16 rp17 rp18 rp19 rp20 rp21 rp22 rp23 rp24 rp25 rp26 rp27 rp28 rp29 rp30 rp31 rp32 rp33 rp34 rp35 rp36 rp37 rp38 rp39 rp40 rp41 rp42 rp43 rp44 rp45 rp46 rp47 rp48 rp49 rp50 rp51 rp52 rp53 rp54 rp55 rp56 rp57 rp58 rp59 rp60 rp61 rp62 rp63 rp64
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 rn20 rn21 rn22 rn23 rn24 rn25 rn26 rn27 rn28 rn29 rn30 rn31 rn32 rn33 rn34 rn35 rn36 rn37 rn38 rn39 rn40 rn41 rn42 rn43 rn44 rn45 rn46 rn47 rn48 rn49 rn50 rn51 rn52 rn53 rn54 rn55 rn56 rn57 rn58 rn59 rn60 rn61 rn62 rn63 rn64
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16 outp17 outp18 outp19 outp20 outp21 outp22 outp23 outp24 outp25 outp26 outp27 outp28 outp29 outp30 outp31 outp32 outp33 outp34 outp35 outp36 outp37 outp38 outp39 outp40 outp41 outp42 outp43 outp44 outp45 outp46 outp47 outp48 outp49 outp50 outp51 outp52 outp53 outp54 outp55 outp56 outp57 outp58 outp59 outp60 outp61 outp62 outp63 outp64
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 outn17 outn18 outn19 outn20 outn21 outn22 outn23 outn24 outn25 outn26 outn27 outn28 outn29 outn30 outn31 outn32 outn33 outn34 outn35 outn36 outn37 outn38 outn39 outn40 outn41 outn42 outn43 outn44 outn45 outn46 outn47 outn48 outn49 outn50 outn51 outn52 outn53 outn54 outn55 outn56 outn57 outn58 outn59 outn60 outn61 outn62 outn63 outn64
+ eqb vbn vbp vddp 0 preamp_array_wl

* on-resistance: copies at the input extremes and at mid-scale, 200 ua drawn through each switch
btop rtop 0 v = v(vcmo) + 0.2
bbottom rbottom 0 v = v(vcmo) - 0.2
bmid rmid 0 v = v(vcmo)
rtopsource rtop rinp 25
rbottomsource rbottom rinn 25
rmidsourcep rmid rminp 25
rmidsourcen rmid rminn 25
xextremes rinp rinn rhp rhn phir pd vddr 0 th
xmid rminp rminn rmhp rmhn phir pd vddr 0 th
bsinktop sinktop 0 v = v(vcmo)
bsinkbottom sinkbottom 0 v = v(vcmo) - 0.4
bsinkmid sinkmid 0 v = v(vcmo) - 0.2
rsinktop rhp sinktop 1k
rsinkbottom rhn sinkbottom 1k
rsinkmidp rmhp sinkmid 1k
rsinkmidn rmhn sinkmid 1k

* defined start: the hold nodes float in hold
.ic v(hp)={start_common-0.2} v(hn)={start_common+0.2}
* reltol 1e-3 moves held values by at most 0.14 mv against 1e-4 and takes 30 % fewer points;
* klu factors the 7800 equations 3 to 5 times faster than the default solver: same points, same figures
.option klu method=gear reltol=1e-3
.control
set num_threads=1
save v(phi) v(hp) v(hn) v(inp) v(inn) v(sig) i(vsup) i(vsensep) i(vsensen) v(vdda)
+ v(rinp) v(rinn) v(rhp) v(rhn) v(rminp) v(rmhp) v(sinktop) v(sinkbottom) v(sinkmid)
+ v(xdut.xsp.gate) v(xdut.xsp.top) v(xdut.xsp.bottom) v(xdut.xsp.pass) v(xdut.xsp.pass_x) v(xdut.xsp.discharge)
+ v(xdut.xsn.gate) v(xdut.xsn.top) v(xdut.xsn.bottom) v(xdut.xsn.pass) v(xdut.xsn.pass_x) v(xdut.xsn.discharge)
+ v(xdut.enable_b) v(xdut.enable) v(xdut.enable_x) v(xdut.phi_b) v(xdut.pd_b) v(pd)
tran 50p 343n
let half = v(vdda)[0] / 2
let gateoff = 0.1
let vd = v(hp) - v(hn)
let failed = 0

* sampling edges and the switch gate's fall below 0.1 v after each
let count = 68
let edges = vector(count)
let opens = vector(count)
let edge = 0
while edge lt count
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

* on-resistance 0.1 ns before the end of the second track
let tron = edges[1] - 0.1n
meas tran vinpt find v(rinp) at=$&tron
meas tran vhpt find v(rhp) at=$&tron
meas tran vsinkt find v(sinktop) at=$&tron
meas tran vinnt find v(rinn) at=$&tron
meas tran vhnt find v(rhn) at=$&tron
meas tran vsinkb find v(sinkbottom) at=$&tron
meas tran vinmt find v(rminp) at=$&tron
meas tran vhmt find v(rmhp) at=$&tron
meas tran vsinkm find v(sinkmid) at=$&tron
let ron_top = (vinpt - vhpt) / ((vhpt - vsinkt) / 1k)
let ron_bottom = (vinnt - vhnt) / ((vhnt - vsinkb) / 1k)
let ron_mid = (vinmt - vhmt) / ((vhmt - vsinkm) / 1k)
let ron_ohm = ron_top
if ron_bottom gt ron_ohm
  let ron_ohm = ron_bottom
end
if ron_mid gt ron_ohm
  let ron_ohm = ron_mid
end

* input charge at the start of the second track, inputs held at -fs (p low, n high) since t = 0:
* each source's current over the first 0.4 ns after phi_trk rises, the larger of the two
let tcharge = -1
meas tran tcharge when v(phi)=$&half rise=2
if tcharge lt 7n or tcharge gt 9n
  let failed = failed + 1
end
let tchargeend = tcharge + 0.4n
meas tran chargep integ i(vsensep) from=$&tcharge to=$&tchargeend
meas tran chargen integ i(vsensen) from=$&tcharge to=$&tchargeend
let track_charge_fc = abs(chargep) * 1e15
if abs(chargen) * 1e15 gt track_charge_fc
  let track_charge_fc = abs(chargen) * 1e15
end
let track_charge_p_fc = chargep * 1e15
let track_charge_n_fc = chargen * 1e15

* settling of the full-scale step, from phi_trk rising at 12.9 ns
let ttrack = -1
meas tran ttrack when v(phi)=$&half rise=3
let tsample = edges[2]
if ttrack lt 12n or ttrack gt 13.5n
  let failed = failed + 1
end
let error = abs(vd - v(sig))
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
let edge = 0
while edge lt count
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

* hd3: a coherent record of 64 held samples (31 cycles), read 2.5 ns after the edges from 25 ns;
* the third harmonic (93 cycles) folds to bin 29
let samples = vector(64)
let index = 0
while index lt 64
  let tread = edges[index + 4] + 2.5n
  let held = 1e3
  meas tran held find vd at=$&tread
  if held gt 1
    let failed = failed + 1
  end
  let samples[index] = held
  let index = index + 1
end
let phase = 2 * pi * vector(64) / 64
let fundamental = sqrt(mean(samples * cos(31 * phase))^2 + mean(samples * sin(31 * phase))^2)
let third = sqrt(mean(samples * cos(29 * phase))^2 + mean(samples * sin(29 * phase))^2)
let hd3_dbc = 20 * log10(third / fundamental)

* power over the 64 periods of the record
meas tran supply avg i(vsup) from=20n to=340n
let power_uw = -supply * v(vdda)[0] * 1e6

* stress: gate-source, gate-drain and drain-source of every device in the t/h, as node pairs:
* switch: ms (o g i), mct (t g a), mcb (b e 0), mt (g p t), mb (b g i), mbq (b e i), mpe (p h x),
* mps (x q b), mpg (p g b), mph (p h a), mpd (p q a), mgc (g a d), mgh (d k 0), mgp (d w 0),
* mgr (d e a), dummy mf (o 0 u); shared logic: mip, min (k h a/0), mdp, mdn (q w a/0),
* mep1 (y k a), mep2 (n w y), men1, men2 (n k/w 0), mbp, mbn (e n a/0). i in, o hold node,
* u the other side's input, g gate, t and b boost plates, p pass, x pass_x, d discharge, e enable_b,
* n enable, y enable_x, h phi_trk, k phi_b, q pd_b, w pd, a vdda.
* gate-bulk is left out: the boosted gates (ms, mb, mpg, mt) reach about vdda + vin against the
* substrate only while their channel is inverted and tied to the input or a plate, so the oxide
* sees gate-source; the kit's process specification gives vgs <= 1.65 v for the thin-oxide
* devices, bvdss >= 2.0 v, junction breakdown 12 v, and no gate-bulk limit of its own
let stress = 0
let gatebulk = 0
let a = v(vdda)
let e = v(xdut.enable_b)
let n = v(xdut.enable)
let y = v(xdut.enable_x)
let h = v(phi)
let k = v(xdut.phi_b)
let q = v(xdut.pd_b)
let w = v(pd)
foreach side p n
  let i = v(in{$side})
  let o = v(h{$side})
  let u = v(inp) + v(inn) - i
  let g = v(xdut.xs{$side}.gate)
  let t = v(xdut.xs{$side}.top)
  let b = v(xdut.xs{$side}.bottom)
  let p = v(xdut.xs{$side}.pass)
  let x = v(xdut.xs{$side}.pass_x)
  let d = v(xdut.xs{$side}.discharge)
  let worst = abs(g - i)
  let worst = worst + (abs(g - o) gt worst) * (abs(g - o) - worst)
  let worst = worst + (abs(i - o) gt worst) * (abs(i - o) - worst)
  let worst = worst + (abs(a - g) gt worst) * (abs(a - g) - worst)
  let worst = worst + (abs(g - t) gt worst) * (abs(g - t) - worst)
  let worst = worst + (abs(a - t) gt worst) * (abs(a - t) - worst)
  let worst = worst + (abs(e) gt worst) * (abs(e) - worst)
  let worst = worst + (abs(b - e) gt worst) * (abs(b - e) - worst)
  let worst = worst + (abs(b) gt worst) * (abs(b) - worst)
  let worst = worst + (abs(p - t) gt worst) * (abs(p - t) - worst)
  let worst = worst + (abs(g - p) gt worst) * (abs(g - p) - worst)
  let worst = worst + (abs(b - g) gt worst) * (abs(b - g) - worst)
  let worst = worst + (abs(b - i) gt worst) * (abs(b - i) - worst)
  let worst = worst + (abs(e - i) gt worst) * (abs(e - i) - worst)
  let worst = worst + (abs(h - x) gt worst) * (abs(h - x) - worst)
  let worst = worst + (abs(h - p) gt worst) * (abs(h - p) - worst)
  let worst = worst + (abs(p - x) gt worst) * (abs(p - x) - worst)
  let worst = worst + (abs(b - q) gt worst) * (abs(b - q) - worst)
  let worst = worst + (abs(q - x) gt worst) * (abs(q - x) - worst)
  let worst = worst + (abs(b - x) gt worst) * (abs(b - x) - worst)
  let worst = worst + (abs(b - p) gt worst) * (abs(b - p) - worst)
  let worst = worst + (abs(a - h) gt worst) * (abs(a - h) - worst)
  let worst = worst + (abs(a - p) gt worst) * (abs(a - p) - worst)
  let worst = worst + (abs(a - q) gt worst) * (abs(a - q) - worst)
  let worst = worst + (abs(p - q) gt worst) * (abs(p - q) - worst)
  let worst = worst + (abs(a - d) gt worst) * (abs(a - d) - worst)
  let worst = worst + (abs(d - g) gt worst) * (abs(d - g) - worst)
  let worst = worst + (abs(k) gt worst) * (abs(k) - worst)
  let worst = worst + (abs(d - k) gt worst) * (abs(d - k) - worst)
  let worst = worst + (abs(d) gt worst) * (abs(d) - worst)
  let worst = worst + (abs(w) gt worst) * (abs(w) - worst)
  let worst = worst + (abs(d - w) gt worst) * (abs(d - w) - worst)
  let worst = worst + (abs(a - e) gt worst) * (abs(a - e) - worst)
  let worst = worst + (abs(d - e) gt worst) * (abs(d - e) - worst)
  let worst = worst + (abs(u) gt worst) * (abs(u) - worst)
  let worst = worst + (abs(o) gt worst) * (abs(o) - worst)
  let worst = worst + (abs(u - o) gt worst) * (abs(u - o) - worst)
  if vecmax(worst) gt stress
    let stress = vecmax(worst)
  end
  if vecmax(g) gt gatebulk
    let gatebulk = vecmax(g)
  end
end
let worst = abs(h - k)
let worst = worst + (abs(a - k) gt worst) * (abs(a - k) - worst)
let worst = worst + (abs(h) gt worst) * (abs(h) - worst)
let worst = worst + (abs(a - w) gt worst) * (abs(a - w) - worst)
let worst = worst + (abs(q - w) gt worst) * (abs(q - w) - worst)
let worst = worst + (abs(q) gt worst) * (abs(q) - worst)
let worst = worst + (abs(k - y) gt worst) * (abs(k - y) - worst)
let worst = worst + (abs(a - y) gt worst) * (abs(a - y) - worst)
let worst = worst + (abs(w - y) gt worst) * (abs(w - y) - worst)
let worst = worst + (abs(n - w) gt worst) * (abs(n - w) - worst)
let worst = worst + (abs(n - y) gt worst) * (abs(n - y) - worst)
let worst = worst + (abs(k - n) gt worst) * (abs(k - n) - worst)
let worst = worst + (abs(n) gt worst) * (abs(n) - worst)
let worst = worst + (abs(a - n) gt worst) * (abs(a - n) - worst)
let worst = worst + (abs(e - n) gt worst) * (abs(e - n) - worst)
if vecmax(worst) gt stress
  let stress = vecmax(worst)
end
let stress_v = stress
let gate_bulk_v = gatebulk

echo "* figures from the schematic, every block as transistors"
if failed gt 0
  echo "th bench: a sampling edge, the track start or a held sample was not found, no figures printed"
else
  print ron_ohm ron_top ron_mid ron_bottom
  if errorend lt 1.25m
    print settle_ps
  end
  print settle_error_mv track_charge_fc track_charge_p_fc track_charge_n_fc drift_mv hd3_dbc power_uw stress_v gate_bulk_v
end
.endc
.end
