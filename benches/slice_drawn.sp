cieflax centre unit of the drawn seven-unit slice: gain and offset at its threshold, bench bias
vdda vddp 0 {vdd}

* bias from bench currents into diode-connected copies of a tail (40 ua) and a pmos source (25 ua),
* so that the row judges the drawn array alone
ibn vddp vbn 40u
xmbn vbn vbn 0 0 sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
ibp vbp 0 25u
xmbp vbp vbp vddp vddp sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* references one lsb apart about the centre unit, as the ladder gives them
.param vcm=0.66 step=6.25m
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

* differential input about the same common mode, through the hold switch's resistance
vd d 0 0
bhp hp 0 v = vcm + 0.5 * v(d)
bhn hn 0 v = vcm - 0.5 * v(d)
rhp hp vhp 25
rhn hn vhn 25

* equalizer off: eqb at the preamp supply
xslice vhp vhn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outn0 outn1 outn2 outn3 outn4 outn5 outn6
+ vddp vbn vbp vddp 0 preamp_slice7

.control
dc vd -30m 30m 0.05m
let centre = v(outp3) - v(outn3)
meas dc threshold when centre=0
let offset_mv = threshold * 1000
echo "offset_mv = $&offset_mv"
let g = deriv(centre)
meas dc gain_avg find g when centre=0
echo "gain = $&gain_avg"
.endc
.end
