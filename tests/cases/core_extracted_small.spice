* a cut-down extracted gm_splitter: one unit, one regulator and one load finger a side
.subckt gm_splitter INP INN D4P D2P D1P D4N D2N D1N IBN VDD VSS
X0 VSS xp_vs gp VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.45
X1 gp pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=1
X2 D4P gp xp_vs VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1.5
X3 gp xp_vs sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X4 gn xn_vs VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.45
X5 VDD pbias gn VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X6 D4N gn xn_vs VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58
+ w=8 l=1.5
X7 INP xp_vs VSS sky130_fd_pr__res_high_po_5p73 l=7.55
C0 gp VSS 4.4e-14
C1 gn gp 2.1e-14
.ends
