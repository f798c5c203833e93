.subckt preamp INP INN REFP REFN OUTP OUTN EQB VBN VBP VDDP VSSA
* input pairs, drains cross-joined: out = gm*rload*((inp-inn)-(refp-refn))
* 20/0.34 gives gm/id near 20 at 20 ua with 6.8 um2 a device, so unit sigma near 3 mv
XM1 OUTN INP S1 VSSA sg13_lv_nmos w=20u l=0.34u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 OUTP REFP S1 VSSA sg13_lv_nmos w=20u l=0.34u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM3 OUTP INN S2 VSSA sg13_lv_nmos w=20u l=0.34u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM4 OUTN REFN S2 VSSA sg13_lv_nmos w=20u l=0.34u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* tails, 40 ua each, mirrored from the bias diode
XM5 S1 VBN VSSA VSSA sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6 S2 VBN VSSA VSSA sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pmos sources carry about 25 of each node's 40 ua, so a 20 kohm load drops 0.3 v:
* gain near 4.7 with the outputs near 0.9 v and headroom left for the input pairs
XM7 OUTP VBP VDDP VDDP sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8 OUTN VBP VDDP VDDP sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* loads, about 20 kohm
XR1 VDDP OUTP VSSA rppd w=1u l=76u
XR2 VDDP OUTN VSSA rppd w=1u l=76u

* absolute clamp: a follower from vddp on each node, gated by the other node, so it is
* off at balance and holds the low node one vth below the high one when fully steered
XM9 VDDP OUTN OUTP VSSA sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 VDDP OUTP OUTN VSSA sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* equalizer: shorts the outputs while the t/h tracks (eqb low), so each hold starts from
* balance and a fully steered unit leaves no memory of the previous sample
XM11 OUTP EQB OUTN VDDP sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* neutralization, about 13 ff: each input gate sees the opposite output through about its own
* gate-drain capacitance, so the hold nodes carry no signal-dependent drain charge
XC1 INP OUTP cap_cmim w=2.9u l=2.9u
XC2 INN OUTN cap_cmim w=2.9u l=2.9u
.ends preamp
