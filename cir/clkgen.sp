.subckt clkgen CLK PD PD_A PHI_TRK CLKL CLKD EQB VDDD VSSD VDDA VSSA
* input gate: a = nor(clk, pd)
XM1 A CLK VSSD VSSD sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 A PD VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 X1 PD VDDD VDDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM4 A CLK X1 VDDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* encoder clock: nor(a, pd)
XM5 CLKD A VSSD VSSD sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 CLKD PD VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 X2 PD VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM8 CLKD A X2 VDDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* latch clock: 63 tails and wire, about 0.8 pF
XM9 B A VSSD VSSD sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM10 B A VDDD VDDD sg13_lv_pmos w=24u l=0.13u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM11 CLKL B VSSD VSSD sg13_lv_nmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XM12 CLKL B VDDD VDDD sg13_lv_pmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* delay line: a weak inverter into a cap, so it slows with the latches at slow
XM13 D1 A VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 D1 A VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 D1 VSSD cap_cmim w=5.5u l=5.5u
XM15 ADEL D1 VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 ADEL D1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sampling path on vdda, away from the latches' and encoder's current at the rising edge:
* its own input gate, a_s = nor(clk, pd_a), then phi_trk = a_s and adel, three gates from the pin
XMS1 A_S CLK VSSA VSSA sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS2 A_S PD_A VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 X4 PD_A VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMS4 A_S CLK X4 VDDA sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* adel arrives from vddd; it only releases the track phase, so its level does not time the sample
XM17 TN ADEL X3 VSSA sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM18 X3 A_S VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM19 TN A_S VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM20 TN ADEL VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 PHI_TRK TN VSSA VSSA sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM22 PHI_TRK TN VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* preamp equalizer, low while tracking: 65 small pmos gates and wire, about 0.3 pf.
* eqb = nand(a_s, phi_trk): released two gates after clk rises, so the preamps settle for the whole
* hold, and equalized one gate after phi_trk rises, never while a latch is still deciding
XM23 EQB A_S X5 VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM25 X5 PHI_TRK VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM24 EQB A_S VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM26 EQB PHI_TRK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends clkgen
