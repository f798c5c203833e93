encoder co-simulation in ngspice, rtl through d_cosim and icarus
* codes applied at 5n*j, sampled at rising edge 5n*j+2.5n, read on d at 5n*(j+2)
.param code0=17 code1=63 code2=0 code3=32 code4=40 code5=31 code6=1 code7=50
* flipped bits: a zero inside the ones (code4), a one inside the zeros (code7)
.param flip0=-1 flip1=-1 flip2=-1 flip3=-1 flip4=20 flip5=-1 flip6=-1 flip7=56
.func high(k, c, b) {vddd * (((k < c) + (k == b)) == 1)}

.subckt level out k=0
v1 out 0 pwl(
+ 0 {high(k, code0, flip0)} 4.975n {high(k, code0, flip0)}
+ 5.025n {high(k, code1, flip1)} 9.975n {high(k, code1, flip1)}
+ 10.025n {high(k, code2, flip2)} 14.975n {high(k, code2, flip2)}
+ 15.025n {high(k, code3, flip3)} 19.975n {high(k, code3, flip3)}
+ 20.025n {high(k, code4, flip4)} 24.975n {high(k, code4, flip4)}
+ 25.025n {high(k, code5, flip5)} 29.975n {high(k, code5, flip5)}
+ 30.025n {high(k, code6, flip6)} 34.975n {high(k, code6, flip6)}
+ 35.025n {high(k, code7, flip7)} 39.975n {high(k, code7, flip7)})
.ends level

vsupply vddd 0 {vddd}
vclock clk 0 pulse(0 {vddd} 2.475n 50p 50p 2.45n 5n)
vreset rst_n 0 pwl(0 0 1n 0 1.05n {vddd})
xt0 t0 level k=0
xt1 t1 level k=1
xt2 t2 level k=2
xt3 t3 level k=3
xt4 t4 level k=4
xt5 t5 level k=5
xt6 t6 level k=6
xt7 t7 level k=7
xt8 t8 level k=8
xt9 t9 level k=9
xt10 t10 level k=10
xt11 t11 level k=11
xt12 t12 level k=12
xt13 t13 level k=13
xt14 t14 level k=14
xt15 t15 level k=15
xt16 t16 level k=16
xt17 t17 level k=17
xt18 t18 level k=18
xt19 t19 level k=19
xt20 t20 level k=20
xt21 t21 level k=21
xt22 t22 level k=22
xt23 t23 level k=23
xt24 t24 level k=24
xt25 t25 level k=25
xt26 t26 level k=26
xt27 t27 level k=27
xt28 t28 level k=28
xt29 t29 level k=29
xt30 t30 level k=30
xt31 t31 level k=31
xt32 t32 level k=32
xt33 t33 level k=33
xt34 t34 level k=34
xt35 t35 level k=35
xt36 t36 level k=36
xt37 t37 level k=37
xt38 t38 level k=38
xt39 t39 level k=39
xt40 t40 level k=40
xt41 t41 level k=41
xt42 t42 level k=42
xt43 t43 level k=43
xt44 t44 level k=44
xt45 t45 level k=45
xt46 t46 level k=46
xt47 t47 level k=47
xt48 t48 level k=48
xt49 t49 level k=49
xt50 t50 level k=50
xt51 t51 level k=51
xt52 t52 level k=52
xt53 t53 level k=53
xt54 t54 level k=54
xt55 t55 level k=55
xt56 t56 level k=56
xt57 t57 level k=57
xt58 t58 level k=58
xt59 t59 level k=59
xt60 t60 level k=60
xt61 t61 level k=61
xt62 t62 level k=62

* one threshold, no hysteresis: an unknown level between two would clock the registers
abridge [rst_n clk t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43
+ t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19
+ t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [brst_n bclk bt62 bt61 bt60 bt59 bt58 bt57 bt56 bt55 bt54 bt53 bt52 bt51 bt50 bt49 bt48 bt47 bt46
+ bt45 bt44 bt43 bt42 bt41 bt40 bt39 bt38 bt37 bt36 bt35 bt34 bt33 bt32 bt31 bt30 bt29 bt28 bt27
+ bt26 bt25 bt24 bt23 bt22 bt21 bt20 bt19 bt18 bt17 bt16 bt15 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7
+ bt6 bt5 bt4 bt3 bt2 bt1 bt0]
+ tobit
.model tobit adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* inputs rst_n clk t62..t0 and outputs d5..d0, the wrapper's port order
aencoder [brst_n bclk bt62 bt61 bt60 bt59 bt58 bt57 bt56 bt55 bt54 bt53 bt52 bt51 bt50 bt49 bt48
+ bt47 bt46 bt45 bt44 bt43 bt42 bt41 bt40 bt39 bt38 bt37 bt36 bt35 bt34 bt33 bt32 bt31 bt30 bt29
+ bt28 bt27 bt26 bt25 bt24 bt23 bt22 bt21 bt20 bt19 bt18 bt17 bt16 bt15 bt14 bt13 bt12 bt11 bt10 bt9
+ bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0]
+ [bd5 bd4 bd3 bd2 bd1 bd0] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/encoder.vvp"] delay=10p

adac [bd5 bd4 bd3 bd2 bd1 bd0] [d5 d4 d3 d2 d1 d0] tolevel
.model tolevel dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
save vddd d0 d1 d2 d3 d4 d5
tran 10p 50n
* on the 10p grid, index 1000 is 10n
linearize vddd d0 d1 d2 d3 d4 d5
compose expected values 17 63 0 32 40 31 1 50
* count down, so a line that fails leaves errors
let errors = 8
let j = 0
while j < 8
  let index = 1000 + 500 * j
  let half = v(vddd)[index] / 2
  let code = (v(d0)[index] gt half) + 2 * (v(d1)[index] gt half) + 4 * (v(d2)[index] gt half)
  let code = code + 8 * (v(d3)[index] gt half) + 16 * (v(d4)[index] gt half) + 32 * (v(d5)[index] gt half)
  echo "code$&j = $&code"
  let errors = errors - (abs(code - expected[j]) lt 0.5)
  let j = j + 1
end
echo "encoder_errors = $&errors"
.endc
.end
