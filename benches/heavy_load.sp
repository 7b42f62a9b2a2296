ilseq_dfq_1 heavy-load output keeper

vdd VDD 0 {vdd}
vss VSS 0 0

* three rising edges at 0.5, 2.5 and 14.5 ns, each high 0.5 ns, 0.5 ns ramps
* (0.3 ns from 20 to 80%); the clock stays low for 11.5 ns after the last two
vclk CLK 0 PWL(0 0 0.25n 0 0.75n {vdd} 1.25n 0 2.25n 0 2.75n {vdd} 3.25n 0
+ 14.25n 0 14.75n {vdd} 15.25n 0)

* a zero at the first edge, a one at the second, a zero at the third
vd D 0 PWL(0 0 1.5n 0 1.55n {vdd} 13.5n {vdd} 13.55n 0)

xdut Q CLK D VDD VSS ilseq_dfq_1
cload Q 0 0.3p

.tran 5p 26.1n

* QB and Q 11.5 ns after each capture, with the clock held low since 0.5 ns after the edge
.meas tran qb_one_frac find par('v(xdut.QB)/{vdd}') at=14n
.meas tran q_one_frac find par('v(Q)/{vdd}') at=14n
.meas tran qb_zero_frac find par('v(xdut.QB)/{vdd}') at=26n
.meas tran q_zero_frac find par('v(Q)/{vdd}') at=26n
.end
