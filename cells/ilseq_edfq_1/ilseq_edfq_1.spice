* ilseq_edfq_1 dual dynamic node hybrid flip-flop with the hold mux in the pull-down network, drive 1
.subckt ilseq_edfq_1 Q CLK D EN VDD VSS
XPC1 CLKN CLK VDD VDD sg13_lv_pmos w=900.00n l=130.00n ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48e-06 ps=2.48e-06 m=1
XNC1 CLKN CLK VSS VSS sg13_lv_nmos w=600.00n l=130.00n ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 m=1
XPC2 CLKI CLKN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XNC2 CLKI CLKN VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPD1 CD1 CLKI VDD VDD sg13_lv_pmos w=150.00n l=130.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XND1 CD1 CLKI VSS VSS sg13_lv_nmos w=150.00n l=230.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XPD2 CD2 CD1 VDD VDD sg13_lv_pmos w=150.00n l=230.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XND2 CD2 CD1 VSS VSS sg13_lv_nmos w=640.00n l=230.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPD3 CLKB CD2 VDD VDD sg13_lv_pmos w=1120.00n l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XND3 CLKB CD2 VSS VSS sg13_lv_nmos w=150.00n l=230.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XPE ENB EN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XNE ENB EN VSS VSS sg13_lv_nmos w=200.00n l=130.00n ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XPM0 X1 CLKI VDD VDD sg13_lv_pmos w=600.00n l=130.00n ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 m=1
XNM0 X1 CLKI N1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNM1 N1 CLKB P VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XNP1 P EN NA VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XNP2 NA D VSS VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XNP3 NB ENB VSS VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XNP4 P QK NB VSS sg13_lv_nmos w=560.00n l=130.00n ng=1 ad=1.904e-13 as=1.904e-13 pd=1.8e-06 ps=1.8e-06 m=1
XPI1 X1B X1 VDD VDD sg13_lv_pmos w=450.00n l=130.00n ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-06 ps=1.58e-06 m=1
XNI1 X1B X1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XPI2 X1 X1B VDD VDD sg13_lv_pmos w=150.00n l=300.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XNI2 X1 X1B VSS VSS sg13_lv_nmos w=150.00n l=300.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XPM1 X2 X1 VDD VDD sg13_lv_pmos w=200.00n l=130.00n ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XNM3 X2 CLKI N3 VSS sg13_lv_nmos w=200.00n l=130.00n ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XNM5 N3 X1 VSS VSS sg13_lv_nmos w=200.00n l=130.00n ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XPM2 QB X2 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XNM4 QB X1B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPI5 QK QB VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNI5 QK QB VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XPI4 QB QK VDD VDD sg13_lv_pmos w=150.00n l=130.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XNI4 QB QK VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XPI3 Q QB VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XNI3 Q QB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
