ilseq_dfq_1 heavy-load output keeper at a running 1.0 ns clock

vdd VDD 0 {vdd}
vss VSS 0 0

* 1.0 ns clock, 0.5 ns high, 0.5 ns ramps (0.3 ns from 20 to 80%), edges at 0.5 ns plus whole periods
vclk CLK 0 PWL(0 0 0.25n 0 0.75n {vdd} 1.25n 0) r=0.25n

* capture a one from zero at 2.5 ns, then a zero from one at 3.5 ns
vd D 0 PWL(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0)

xdut Q CLK D VDD VSS ilseq_dfq_1
cload Q 0 0.3p

.tran 2p 4.6n

* Q and QB just before the next rising edges
.meas tran q_one_frac find par('v(Q)/{vdd}') at=3.495n
.meas tran qb_one_frac find par('v(xdut.QB)/{vdd}') at=3.495n
.meas tran q_zero_frac find par('v(Q)/{vdd}') at=4.495n
.meas tran qb_zero_frac find par('v(xdut.QB)/{vdd}') at=4.495n
.end
