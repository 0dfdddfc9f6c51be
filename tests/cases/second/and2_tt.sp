* second simulation of dr_and2_1 at tt, apart from the characteriser
.lib @MODELS@ tt
.include @NETLIST@
.temp 25

* the middle point of the delay grid: 120 ps slew (a 200 ps ramp) and
* 8.9 fF on each rail; A and B are set while CLK is low, the second
* cycle is timed; in the third, A rises last, while CLK is high
vpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 5n 0 5.2n 1.8 10n 1.8 10.2n 0 18n 0 18.2n 1.8 23n 1.8 23.2n 0 31n 0 31.2n 1.8 36n 1.8 36.2n 0)
va   a   0 pwl(0 0 1n 0 1.2n 1.8 12n 1.8 12.2n 0 14n 0 14.2n 1.8 25n 1.8 25.2n 0 33n 0 33.2n 1.8 37n 1.8 37.2n 0)
vb   b   0 pwl(0 0 2n 0 2.2n 1.8 13n 1.8 13.2n 0 15n 0 15.2n 1.8 26n 1.8 26.2n 0 28n 0 28.2n 1.8 37.5n 1.8 37.7n 0)
van  a_n 0 0
vbn  b_n 0 0
xdut a a_n b b_n clk 0 0 vpwr vpwr y y_n dr_and2_1
cy  y   0 8.9f
cyn y_n 0 8.9f

.control
tran 1p 40n
let qa = -integ(i(va))
meas tran delay   trig v(clk) val=0.9 rise=2 targ v(y) val=0.9 rise=2
meas tran slew    trig v(y) val=0.36 rise=2 targ v(y) val=1.44 rise=2
meas tran q_rise0 find qa at=13.9n
meas tran q_rise1 find qa at=14.6n
meas tran q_fall0 find qa at=24.9n
meas tran q_fall1 find qa at=25.6n
meas tran q_rise2 find qa at=32.9n
meas tran q_rise3 find qa at=33.6n
quit
.endc
.end
