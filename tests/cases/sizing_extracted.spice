* ilseq_dfq_1, a cut-down extracted netlist for the sizing bench's reader
.subckt ilseq_dfq_1 Q CLK D VDD VSS
X5 x1b x1 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=67.75f ps=0.81u w=0.4u l=0.13u pre_layout=0
X16 VSS x1b x1 VSS sg13_lv_nmos ad=84.99999f pd=0.96u as=95.35f ps=1.05u w=0.15u l=0.3u pre_layout=0
X30 VSS x1 x1b VSS sg13_lv_nmos ad=0.187p pd=1.78u as=94.74999f ps=0.93u w=0.55u l=0.13u pre_layout=0
Cw2 CLK clki 4.223e-17
.ends ilseq_dfq_1
