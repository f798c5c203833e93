* package and board: one bond wire and lead a supply or ground pin (1 nH, 0.1 ohm), VSSA and VSSD
* returned to the board apart; the board's own decoupling makes the source ideal behind it
.subckt package VDDA_BOARD VDDD_BOARD VDDA VSSA VDDD VSSD wire=1n
LVDDA VDDA_BOARD VDDA_L {wire}
RVDDA VDDA_L VDDA 0.1
LVSSA 0 VSSA_L {wire}
RVSSA VSSA_L VSSA 0.1
LVDDD VDDD_BOARD VDDD_L {wire}
RVDDD VDDD_L VDDD 0.1
LVSSD 0 VSSD_L {wire}
RVSSD VSSD_L VSSD 0.1
.ends package
