.subckt bias IBIAS PD VBN VBP VDDP VDDA VSSA
* power-down logic on vdda: SLEEP follows PD, ACTIVE is its complement
XL1P ACTIVE PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1N ACTIVE PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2P SLEEP ACTIVE VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.52p ps=9.36u pd=8.76u
XL2N SLEEP ACTIVE VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u

* widlar core: master diode on IBIAS, k = 8, weak inversion
XN1 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2A MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2B MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2C MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2D MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2E MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2F MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2G MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2H MIRROR IBIAS DEGENERATION VSSA sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* rs sets i2 = vt ln(k i1 / i2) / rs, about 0.85 ua
XRS DEGENERATION VSSA VSSA rppd w=1u l=640u
* pmos unit: 1u/0.5u fingers at 0.85 ua each
XP2 MIRROR MIRROR VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* release compensation: at wake FEED falls about 0.6 v and pulls MIRROR down through the relay
* mirror's gate-drain charge, which the 0.85 ua core takes some 40 ns to restore; this pmos, its
* source and drain on ACTIVE (rising 1.2 v at the same moment), returns about that charge; as a mos
* it follows the relay's charge over corners more nearly than a mim capacitor did
* (docs/notes/bias-vbp-release.md); no dc current
XPC ACTIVE MIRROR ACTIVE VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* hold diode, always on, 0.85 ua: holds VBN in power-down
* 0.4u/2u stays within about 20 mv of the 8u/1u tail density at every corner
XP3 VBN MIRROR VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 VBN VBN VSSA VSSA sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* relay, 7 ua then 33 ua, off in power-down
XP5 FEED MIRROR VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
* pmos switches on the high side: an nmos at 0.4 v barely conducts at slow
XS5 FEED SLEEP RELAY VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5C RELAY SLEEP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5 RELAY RELAY VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=8.72u pd=4.76u
XN6 RETURN RELAY VSSA VSSA sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=27.28u pd=19.04u

* driver mirror, 33 ua diode into 200 ua
* in power-down the diode is opened and DRIVE is held from MIRROR (same density),
* so the driver current is right at release
XS6P RETURN SLEEP DRIVE VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS6N RETURN ACTIVE DRIVE VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6 RETURN DRIVE VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
XSH DRIVE ACTIVE MIRROR VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4 BRANCH DRIVE VDDA VDDA sg13_lv_pmos w=200u l=0.5u ng=200 as=38.3p ad=38p ps=278.6u pd=276u

* vbn driver: 5 tail fingers at tail density, 200 ua, opened in power-down
XS4 BRANCH SLEEP SINK VDDA sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XN4 SINK VBN VSSA VSSA sg13_lv_nmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
* carries no dc, but its resistance adds to the driver's 1/gm
XS7 SINK ACTIVE VBN VSSA sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* vbp: 25/40 of the tail density, 5 tail fingers into 8 array pmos fingers, 200 ua
XN7 VBP VBN VSSA VSSA sg13_lv_nmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XP7 VBP VBP VDDP VDDP sg13_lv_pmos w=64u l=1u ng=8 as=14.6p ad=12.2p ps=83.6u pd=69.9u

* header, about 10 mv at 5.5 ma
XPH VDDP SLEEP VDDA VDDA sg13_lv_pmos w=1280u l=0.13u ng=64 as=249.2p ad=243.2p ps=1345u pd=1304u
.ends bias
