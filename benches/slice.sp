cieflax averaged preamp offset, seven-unit slice (simulated extracted: the sign-off gives the drawn cell)
.include ../cir/preamp_slice7.sp

vdda vdda 0 {vdd}
ibias vdda ibias 5u
ribias vdda ibias 10meg
vpd pd 0 0
xbias ibias pd vbn vbp vddp vdda 0 bias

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

* differential input about the same common mode
vd d 0 0
bhp vhp 0 v = vcm + 0.5 * v(d)
bhn vhn 0 v = vcm - 0.5 * v(d)

xslice vhp vhn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rn0 rn1 rn2 rn3 rn4 rn5 rn6
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outn0 outn1 outn2 outn3 outn4 outn5 outn6
+ vddp vbn vbp vddp 0 preamp_slice7

.control
* +-20 mV holds the threshold of every sample (sigma about 1.2 mV); the centre output is near linear
* there, so the threshold interpolated between points 0.25 mV apart is that of a finer sweep
dc vd -20m 20m 0.25m
let centre = v(outp3) - v(outn3)
meas dc threshold when centre=0
let offset_mv = threshold * 1000
echo "offset_mv = $&offset_mv"
let g = deriv(centre)
meas dc gain_avg find g when centre=0
echo "gain = $&gain_avg"
.endc
.end
