* two small subcircuits for the characteriser tests

.subckt small_inv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 A Y 1.2e-17
.ends small_inv

* ilseq_dfq_1 cut down to a clock inverter, one latch node and the output stage
.subckt ilseq_dfq_1 Q CLK D VDD VSS
X0 clkn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X1 clkn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X2 qb clkn n1 VSS sg13_lv_nmos w=0.42u l=0.13u
X3 n1 D 0 VSS sg13_lv_nmos w=0.64u l=0.13u
X4 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* a comment naming a net that is not in the cell: nowhere
Cw0 D VSS 9.384e-17
Cw1 qb x2 1.0259e-16
R0 x3 qb 10
.ends ilseq_dfq_1
