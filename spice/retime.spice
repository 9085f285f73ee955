.subckt retime_flop D CK CK_B Q VDDD VSS

* INPUT
XMip data_b D VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.89 ps=1.89 ; small, its edge has half a clock to settle
XMin data_b D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* MASTER
* Transparent while CK is low. The clock devices sit next to the storage
* node, so that a data edge while the stage is off moves only the inner node.
XMmdp master_p data_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.89 ps=1.89 ; drives only the slave's data gates
XMmcp master CK master_p VDDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.89 ps=1.89 ; as XMmdp
XMmcn master CK_B master_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMmdn master_n data_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* SLAVE
* Transparent while CK is high. It sets the output edge, so it is twice the
* master.
XMsdp slave_p master VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; stacked pull-up of an inv_1
XMscp slave CK_B slave_p VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as XMsdp
XMscn slave CK slave_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pull-down of an inv_1
XMsdn slave_n master VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMscn

* OUTPUT
XMop Q slave VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inv_2, into one inv_4 input
XMon Q slave VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; inv_2

.ends retime_flop

.subckt retime TAPI2 TAPI1 TAPI0 SELI RDI RSTI TAPQ2 TAPQ1 TAPQ0 SELQ RDQ RSTQ CLK
+ TAPI2_R TAPI1_R TAPI0_R SELI_R RDI_R RSTI_R TAPQ2_R TAPQ1_R TAPQ0_R SELQ_R RDQ_R RSTQ_R VDDD VSS

* CLOCK PAIR
* Both phases pass two stages from CLK and leave through equal drivers: the
* true phase an inverter and the complement an always-on transmission gate
* sized to the inverter's delay. The cross-coupled pair pulls the two
* crossings together. Any difference between the phases is I/Q skew.
XMfirst_p clock_first CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; rise matched to the gate's
XMfirst_n clock_first CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; fall matched to the gate's
XMpass_p clock_pass VSS CLK VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; delay of XMfirst_p
XMpass_n clock_pass VDDD CLK VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; delay of XMfirst_n

XMtrue_p clock clock_first VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 24 flop clock gates
XMtrue_n clock clock_first VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 24 flop clock gates
XMbar_p clock_b clock_pass VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMtrue_p
XMbar_n clock_b clock_pass VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; as XMtrue_n

XMcross_tp clock clock_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; a third of the driver
XMcross_tn clock clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; a third of the driver
XMcross_bp clock_b clock VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as XMcross_tp
XMcross_bn clock_b clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMcross_tn

* I FLOPS
* Passed on the rising CLK edge.
Xtapi2 TAPI2 clock clock_b TAPI2_R VDDD VSS retime_flop
Xtapi1 TAPI1 clock clock_b TAPI1_R VDDD VSS retime_flop
Xtapi0 TAPI0 clock clock_b TAPI0_R VDDD VSS retime_flop
Xseli SELI clock clock_b SELI_R VDDD VSS retime_flop
Xrdi RDI clock clock_b RDI_R VDDD VSS retime_flop
Xrsti RSTI clock clock_b RSTI_R VDDD VSS retime_flop

* Q FLOPS
* The same cell with the pair swapped, passed on the falling CLK edge.
Xtapq2 TAPQ2 clock_b clock TAPQ2_R VDDD VSS retime_flop
Xtapq1 TAPQ1 clock_b clock TAPQ1_R VDDD VSS retime_flop
Xtapq0 TAPQ0 clock_b clock TAPQ0_R VDDD VSS retime_flop
Xselq SELQ clock_b clock SELQ_R VDDD VSS retime_flop
Xrdq RDQ clock_b clock RDQ_R VDDD VSS retime_flop
Xrstq RSTQ clock_b clock RSTQ_R VDDD VSS retime_flop

* EQUAL LOADS
* Each output meets the gate of an inv_4 in tap_driver (SEL) or of a smaller
* inverter (TAP2 an inv_2, the rest an inv_1). A dummy inverter with its
* output left open makes up the difference with the kit's own device types,
* so every output leaves on the same edge.
XMload_tapi2_p load_tapi2 TAPI2_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inv_4 less inv_2
XMload_tapi2_n load_tapi2 TAPI2_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; inv_4 less inv_2
XMload_tapi1_p load_tapi1 TAPI1_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_tapi1_n load_tapi1 TAPI1_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1
XMload_tapi0_p load_tapi0 TAPI0_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_tapi0_n load_tapi0 TAPI0_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1
XMload_rdi_p load_rdi RDI_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_rdi_n load_rdi RDI_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1
XMload_rsti_p load_rsti RSTI_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_rsti_n load_rsti RSTI_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1

XMload_tapq2_p load_tapq2 TAPQ2_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; inv_4 less inv_2
XMload_tapq2_n load_tapq2 TAPQ2_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; inv_4 less inv_2
XMload_tapq1_p load_tapq1 TAPQ1_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_tapq1_n load_tapq1 TAPQ1_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1
XMload_tapq0_p load_tapq0 TAPQ0_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_tapq0_n load_tapq0 TAPQ0_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1
XMload_rdq_p load_rdq RDQ_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_rdq_n load_rdq RDQ_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1
XMload_rstq_p load_rstq RSTQ_R VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; inv_4 less inv_1
XMload_rstq_n load_rstq RSTQ_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 ; inv_4 less inv_1

.ends retime
