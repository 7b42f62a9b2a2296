* ilseq_dfq_1 fragment with a clock input buffer, a cut-down extraction for the structure study's editor
.subckt ilseq_dfq_1 Q CLK D VDD VSS
X0 VDD CLK clkn VDD sg13_lv_pmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=0.9u l=0.13u pre_layout=0
X1 VSS CLK clkn VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.6u l=0.13u pre_layout=0
X2 clki clkn VDD VDD sg13_lv_pmos ad=0.38p pd=2.9u as=0.38p ps=2.9u w=1.12u l=0.13u pre_layout=0
X3 clki clkn VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X4 x1 clki VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.4198p ps=2.32u w=0.6u l=0.13u pre_layout=0
X5 x1 clki n1 VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.112p ps=0.99u w=0.64u l=0.13u pre_layout=0
Cw0 CLK clki 4.158e-17
Cw1 clkn VSS 2.2608e-16
Cw2 clki x1 1.0e-16
.ends
