* package and board: one bond wire and lead a supply or ground pin (1 nH, 0.1 ohm), VSSA and VSSD
* returned to the board apart; the board's own decoupling makes the source ideal behind it
.subckt package VDDA_BOARD VDDD_BOARD VDDA VSSA VDDD VSSD
LVDDA VDDA_BOARD VDDA_L 1n
RVDDA VDDA_L VDDA 0.1
LVSSA 0 VSSA_L 1n
RVSSA VSSA_L VSSA 0.1
LVDDD VDDD_BOARD VDDD_L 1n
RVDDD VDDD_L VDDD 0.1
LVSSD 0 VSSD_L 1n
RVSSD VSSD_L VSSD 0.1
.ends package

* the same pins with their resistance alone, for dc figures
.subckt package_dc VDDA_BOARD VDDD_BOARD VDDA VSSA VDDD VSSD
RVDDA VDDA_BOARD VDDA 0.1
RVSSA 0 VSSA 0.1
RVDDD VDDD_BOARD VDDD 0.1
RVSSD 0 VSSD 0.1
.ends package_dc
