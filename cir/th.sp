* one side: the boost capacitor charges to vdda in hold and sits across gate and source in track
.subckt bootstrapped_switch IN OUT PHI PHI_B ENABLE_B PD PD_B VDDA VSSA
* sampling switch, 8u fingers, near 12 ohm at slow; the smaller junction faces the hold node
XMS OUT GATE IN VSSA sg13_lv_nmos w=112u l=0.13u ng=14 as=23.68p ad=21.28p ps=133.92u pd=117.32u

* boost capacitor, about 8x the gate node
XCB TOP BOTTOM cap_cmim w=41u l=41u
XCWT TOP VSSA cparasitic c=20f
XCWB BOTTOM VSSA cparasitic c=20f
XCWG GATE VSSA cparasitic c=15f

* hold: top to vdda, bottom to vssa; the grounding switch also holds the bottom plate while the
* top plate meets the gate at track start; at 12u the plate fell to -0.14 v at fast (3 pf load)
* the pmos wells sit on the top plate, the highest node in track
XMCT TOP GATE VDDA TOP sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMCB BOTTOM ENABLE_B VSSA VSSA sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* track: top to the gate, bottom to the input
XMT GATE PASS TOP TOP sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMB BOTTOM GATE IN VSSA sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* the pmos starts the bottom plate at high inputs, where the nmos has little gate drive yet
XMBQ BOTTOM ENABLE_B IN VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* top switch gate: to the bottom plate in track, to vdda in hold or power-down
* phi drives the pull-down directly to save two gate delays at track start
XMPE PASS PHI PASS_X VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPS PASS_X PD_B BOTTOM VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMPG PASS GATE BOTTOM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPH PASS PHI VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPD PASS PD_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate discharge, one inverter from phi_trk; the cascode keeps vdda + vin off a single device
XMGC GATE VDDA DISCHARGE VSSA sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMGH DISCHARGE PHI_B VSSA VSSA sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMGP DISCHARGE PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the cascode node rests at vdda in track, or it lags the gate at the sampling edge
XMGR DISCHARGE ENABLE_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bootstrapped_switch

.subckt th VINP VINN VHP VHN PHI_TRK PD VDDA VSSA
* sampling edge: phi_trk falling, one inverter to the gate discharge
XMIP PHI_B PHI_TRK VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMIN PHI_B PHI_TRK VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* power-down inverter; the bottom plates kick pd_b through the pass-node switches' gates at
* track start, and a 1u pull-up let it reach 1.52 v at fast
XMDP PD_B PD VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN PD_B PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable_b = not (phi and not pd), three gates after phi: grounds the bottom plates, parks
* the cascodes; released earlier, the bottom plates are pulled well below vssa at track start
XMEP1 ENABLE_X PHI_B VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMEP2 ENABLE PD ENABLE_X VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMEN1 ENABLE PHI_B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN2 ENABLE PD VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP ENABLE_B ENABLE VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 8u pull-down: the grounding switch turns off as the bottom switch turns on; with 2u the
* input reached vssa through both for about 0.1 ns at each track start
XMBN ENABLE_B ENABLE VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* switches
XSP VINP VHP PHI_TRK PHI_B ENABLE_B PD PD_B VDDA VSSA bootstrapped_switch
XSN VINN VHN PHI_TRK PHI_B ENABLE_B PD PD_B VDDA VSSA bootstrapped_switch

* cross-coupled dummies, always off: input feedthrough cancels in the difference
XMFP VHP VSSA VINN VSSA sg13_lv_nmos w=112u l=0.13u ng=14 as=23.68p ad=21.28p ps=133.92u pd=117.32u
XMFN VHN VSSA VINP VSSA sg13_lv_nmos w=112u l=0.13u ng=14 as=23.68p ad=21.28p ps=133.92u pd=117.32u

* hold capacitors, 2.24 pf so that bcs (-10 %) still gives 2 pf
XCHP VHP VSSA cap_cmim w=38.6u l=38.6u
XCHN VHN VSSA cap_cmim w=38.6u l=38.6u
XCWP VHP VSSA cparasitic c=30f
XCWN VHN VSSA cparasitic c=30f
.ends th
