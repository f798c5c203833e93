.subckt latch INP INN CLKL Q QB VDDD VSSD
* strongarm: clkl high evaluates, low resets
XM1 TAIL CLKL VSSD VSSD sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair, 2.4 um2 each; wide for low overdrive and more gain before regeneration
XM2 DN INP TAIL VSSD sg13_lv_nmos w=12u l=0.2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM3 DP INN TAIL VSSD sg13_lv_nmos w=12u l=0.2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* cross pairs; nmos at 0.3u for its lower vth
XM4 ON OP DN VSSD sg13_lv_nmos w=2.4u l=0.3u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM5 OP ON DP VSSD sg13_lv_nmos w=2.4u l=0.3u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM6 ON OP VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7 OP ON VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* reset of on and op
XM8 ON CLKL VDDD VDDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XM9 OP CLKL VDDD VDDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* dn and dp are not reset: they settle to vddd less the vth of xm4 or xm5, which
* cancels that pair's mismatch; a reset there doubled the offset
* buffers, skewed to switch early; a nand on on and op loads them by the held state
* and gave 3 mV of hysteresis
XM10 SN ON VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM11 SN ON VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 SP OP VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM13 SP OP VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor sr latch: sn high (inp > inn) sets q; pmos stacks at 2.5u so the second output
* settles within 60 ps of the first; set and reset nmos at 1.5u, since the falling output must
* fall before the other can rise
XM14 QB SN VSSD VSSD sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM15 QB Q VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 QB Q XB VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM17 XB SN VDDD VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM18 Q SP VSSD VSSD sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM19 Q QB VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 Q QB XQ VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM21 XQ SP VDDD VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends latch
