* sg13g2_mux2_1 with its output named Z, not X
.subckt sg13g2_mux2_1 Z A0 A1 S VDD VSS
X0 net6 A0 net4 VDD sg13_lv_pmos ad=0.2225p pd=1.445u as=0.3325p ps=1.665u w=1u l=0.13u pre_layout=0
X1 net5 A1 net6 VDD sg13_lv_pmos ad=0.2975p pd=1.595u as=0.2225p ps=1.445u w=1u l=0.13u pre_layout=0
X2 VDD S sb VDD sg13_lv_pmos ad=0.253p pd=1.53u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X3 VSS S sb VSS sg13_lv_nmos ad=0.18945p pd=1.27u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X4 X net6 VSS VSS sg13_lv_nmos ad=0.4033p pd=2.57u as=0.148p ps=1.14u w=0.74u l=0.13u pre_layout=0
X5 X net6 VDD VDD sg13_lv_pmos ad=0.6048p pd=3.32u as=0.2198p ps=1.52u w=1.12u l=0.13u pre_layout=0
X6 net3 S VSS VSS sg13_lv_nmos ad=0.13135p pd=1.095u as=0.18945p ps=1.27u w=0.74u l=0.13u pre_layout=0
X7 net4 S VDD VDD sg13_lv_pmos ad=0.3325p pd=1.665u as=0.253p ps=1.53u w=1u l=0.13u pre_layout=0
X8 VSS sb net1 VSS sg13_lv_nmos ad=0.148p pd=1.14u as=0.3367p ps=1.65u w=0.74u l=0.13u pre_layout=0
X9 net6 A1 net3 VSS sg13_lv_nmos ad=0.1628p pd=1.18u as=0.13135p ps=1.095u w=0.74u l=0.13u pre_layout=0
X10 VDD sb net5 VDD sg13_lv_pmos ad=0.2198p pd=1.52u as=0.2975p ps=1.595u w=1u l=0.13u pre_layout=0
X11 net1 A0 net6 VSS sg13_lv_nmos ad=0.3367p pd=1.65u as=0.1628p ps=1.18u w=0.74u l=0.13u pre_layout=0
Cw0 A0 A1 3.2591e-16
Cw1 A0 S 8.91e-18
Cw2 A0 VDD 5.762e-17
Cw3 A0 VSS 6.886e-17
Cw4 A0 net6 6.406e-17
Cw5 A0 sb 1.438e-17
Cw6 A1 S 3.197e-17
Cw7 A1 VDD 6.716e-17
Cw8 A1 VSS 1.0276e-16
Cw9 A1 net1 1.616e-17
Cw10 A1 net3 5.28e-18
Cw11 A1 net5 4.78e-18
Cw12 A1 net6 4.8055e-16
Cw13 A1 sb 1.0627e-16
Cw14 S VDD 1.2659e-16
Cw15 S VSS 2.0021e-16
Cw16 S net6 1.0872e-16
Cw17 S sb 1.4226e-16
Cw18 VDD VSS 2.1774e-16
Cw19 VDD X 1.967e-16
Cw20 VDD net6 9.977e-17
Cw21 VDD sb 8.3253e-16
Cw22 VSS X 1.56e-16
Cw23 VSS net1 1.42e-18
Cw24 VSS net6 5.4792e-16
Cw25 VSS sb 2.2502e-16
Cw26 X net6 2.017e-16
Cw27 X sb 8.74e-18
Cw28 net1 net6 3.08e-17
Cw29 net1 sb 1.16e-18
Cw30 net3 net6 1.625e-17
Cw31 net4 net6 2.903e-17
Cw32 net4 sb 2.726e-17
Cw33 net5 net6 1.057e-17
Cw34 net5 sb 3.308e-17
Cw35 net6 sb 4.3036e-16
.ends sg13g2_mux2_1
