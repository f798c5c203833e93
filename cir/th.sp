* one side: the boost capacitor charges to VDDA in hold and sits across gate and source in track
.subckt bootstrapped_switch IN OUT PHI PHI_B ENABLE ENABLE_B PD PD_B VDDA VSSA
* sampling switch, 8 um fingers; the drain side has the smaller junction and faces the hold node
XMS OUT GATE IN VSSA sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* boost capacitor, about 7x the gate node
XCB TOP BOTTOM cap_cmim w=26u l=26u
XCWT TOP VSSA cparasitic c=20f
XCWB BOTTOM VSSA cparasitic c=20f
XCWG GATE VSSA cparasitic c=15f

* hold: top to VDDA, bottom to VSSA
* the pmos wells sit on the top plate, the highest node in track
XMCT TOP GATE VDDA TOP sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCB BOTTOM ENABLE_B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* track: top to the gate, bottom to the input
XMT GATE PASS TOP TOP sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMB BOTTOM GATE IN VSSA sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* gate of the top switch: pulled to the bottom plate in track, to VDDA in hold or power-down
XMPE PASS ENABLE BOTTOM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPG PASS GATE BOTTOM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPH PASS PHI VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD PASS PD_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate discharge, one inverter from PHI; the cascode keeps VDDA+VIN off a single device
XMGC GATE VDDA DISCHARGE VSSA sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGH DISCHARGE PHI_B VSSA VSSA sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMGP DISCHARGE PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bootstrapped_switch

.subckt th VINP VINN VHP VHN PHI_TRK PD VDDA VSSA
* sampling edge: PHI_TRK falling, one inverter to the gate discharge
XMIP PHI_B PHI_TRK VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMIN PHI_B PHI_TRK VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* power-down inverter
XMDP PD_B PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN PD_B PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable = phi and not pd
XMEP1 ENABLE_X PHI_B VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEP2 ENABLE PD ENABLE_X VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEN1 ENABLE PHI_B VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN2 ENABLE PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP ENABLE_B ENABLE VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN ENABLE_B ENABLE VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switches
XSP VINP VHP PHI_TRK PHI_B ENABLE ENABLE_B PD PD_B VDDA VSSA bootstrapped_switch
XSN VINN VHN PHI_TRK PHI_B ENABLE ENABLE_B PD PD_B VDDA VSSA bootstrapped_switch

* hold capacitors, 2.2 pf so that bcs (-10 %) still gives 2 pf
XCHP VHP VSSA cap_cmim w=38.5u l=38.5u
XCHN VHN VSSA cap_cmim w=38.5u l=38.5u
XCWP VHP VSSA cparasitic c=30f
XCWN VHN VSSA cparasitic c=30f
.ends th
