* ilseq_dfq_1, an extracted netlist with a line the reader cannot place
.subckt ilseq_dfq_1 Q CLK D VDD VSS
X5 x1b x1 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=67.75f ps=0.81u w=0.4u l=0.13u pre_layout=0
Cw2 CLK clki
.ends ilseq_dfq_1
