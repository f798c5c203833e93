.subckt levelshift IN OUT VDDA VSSA VDDD VSSD
* static control inputs (pd, trim) arrive at vddd levels; vdda logic needs its own rail, or its
* pmos gates sit 0.24 v short of off when vdda is 1.32 v and vddd 1.08 v
* input inverter on vddd
XMIP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN INB IN VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pull-downs from vddd levels, four times the loads' strength at the lowest vddd
XMNA OUTB IN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB OUTX INB VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled loads on vdda, long and narrow so the pull-downs win
XMPA OUTB OUTX VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB OUTX OUTB VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output buffer on vdda
XMOP OUT OUTB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMON OUT OUTB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends levelshift
