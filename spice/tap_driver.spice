.subckt tap_driver TAP2 TAP1 TAP0 SEL RD RST CLK
+ S4A C4A S2A C2A S1A C1A S4B C4B S2B C2B S1B C1B RSA_B RCA_B RSB_B RCB_B
+ RDA RDA_B RDB RDB_B RSTA RSTA_B RSTB RSTB_B PH1 PH1_B PH2 PH2_B VDDD VSS

* INPUT STAGES
* Each true and complement copy also feeds an RC delay, which keeps the old
* path of a part on while the new gate rises (make before break). A steering
* switch conducts only in the top quarter of its gate swing, so gates that
* merely crossed at mid-rail would leave the part drain floating. The delay
* is an RC rather than an inverter chain to keep the transistor count, and
* with it the transient's cost, down.
Xtap2_1 TAP2 VSS VSS VDDD VDDD tap2_bar sky130_fd_sc_hd__inv_1
Xtap2_2 tap2_bar VSS VSS VDDD VDDD tap2_true sky130_fd_sc_hd__inv_1
Xrtap2b tap2_bar tap2_bar_slow VSS sky130_fd_pr__res_high_po_0p35 l=36 ; 41 kohm, about 0.9 ns with the MIM and the gate inputs
Xctap2b tap2_bar_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF
Xrtap2t tap2_true tap2_true_slow VSS sky130_fd_pr__res_high_po_0p35 l=36 ; as above
Xctap2t tap2_true_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

Xtap1_1 TAP1 VSS VSS VDDD VDDD tap1_bar sky130_fd_sc_hd__inv_1
Xtap1_2 tap1_bar VSS VSS VDDD VDDD tap1_true sky130_fd_sc_hd__inv_1
Xrtap1b tap1_bar tap1_bar_slow VSS sky130_fd_pr__res_high_po_0p35 l=36 ; as for TAP2
Xctap1b tap1_bar_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrtap1t tap1_true tap1_true_slow VSS sky130_fd_pr__res_high_po_0p35 l=36
Xctap1t tap1_true_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

Xtap0_1 TAP0 VSS VSS VDDD VDDD tap0_bar sky130_fd_sc_hd__inv_1
Xtap0_2 tap0_bar VSS VSS VDDD VDDD tap0_true sky130_fd_sc_hd__inv_1
Xrtap0b tap0_bar tap0_bar_slow VSS sky130_fd_pr__res_high_po_0p35 l=36 ; as for TAP2
Xctap0b tap0_bar_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xrtap0t tap0_true tap0_true_slow VSS sky130_fd_pr__res_high_po_0p35 l=36
Xctap0t tap0_true_slow VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

Xsel_1 SEL VSS VSS VDDD VDDD sel_bar sky130_fd_sc_hd__inv_4 ; six part gates and the decode, kept in pace with the tap bits
Xsel_2 sel_bar VSS VSS VDDD VDDD sel_true sky130_fd_sc_hd__inv_4 ; as Xsel_1
Xrselb sel_bar sel_bar_slow VSS sky130_fd_pr__res_high_po_0p35 l=36 ; as for TAP2
Xcselb sel_bar_slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, because the SEL copies reach six gates and land later than the tap bits
Xrselt sel_true sel_true_slow VSS sky130_fd_pr__res_high_po_0p35 l=36
Xcselt sel_true_slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

Xrd_1 RD VSS VSS VDDD VDDD rd_bar sky130_fd_sc_hd__inv_1
Xrd_2 rd_bar VSS VSS VDDD VDDD rd_true sky130_fd_sc_hd__inv_1

Xrst_1 RST VSS VSS VDDD VDDD rst_bar sky130_fd_sc_hd__inv_1
Xrst_2 rst_bar VSS VSS VDDD VDDD rst_true sky130_fd_sc_hd__inv_1

Xclk_1 CLK VSS VSS VDDD VDDD clk_bar sky130_fd_sc_hd__inv_1
Xclk_2 clk_bar VSS VSS VDDD VDDD clk_true sky130_fd_sc_hd__inv_1

* PART GATES
* A gate turns on when both fast copies select it and stays on while both
* slow copies still do, so the old gate of a part holds until the new one is
* up. Fast and slow pairs are never mixed, because an enable for the
* integrator and another for the sign would briefly turn on the two gates
* that neither the old nor the new code selects when SEL and a tap bit change
* on the same edge.
Xs4a sel_bar tap2_bar sel_bar_slow tap2_bar_slow VSS VSS VDDD VDDD S4A sky130_fd_sc_hd__o22ai_2 ; two 8 um switches and a return inverter
Xc4a sel_bar tap2_true sel_bar_slow tap2_true_slow VSS VSS VDDD VDDD C4A sky130_fd_sc_hd__o22ai_2 ; as above
Xs4b sel_true tap2_bar sel_true_slow tap2_bar_slow VSS VSS VDDD VDDD S4B sky130_fd_sc_hd__o22ai_2 ; as above
Xc4b sel_true tap2_true sel_true_slow tap2_true_slow VSS VSS VDDD VDDD C4B sky130_fd_sc_hd__o22ai_2 ; as above

Xs2a sel_bar tap1_bar sel_bar_slow tap1_bar_slow VSS VSS VDDD VDDD S2A sky130_fd_sc_hd__o22ai_1 ; two 8 um switches
Xc2a sel_bar tap1_true sel_bar_slow tap1_true_slow VSS VSS VDDD VDDD C2A sky130_fd_sc_hd__o22ai_1
Xs2b sel_true tap1_bar sel_true_slow tap1_bar_slow VSS VSS VDDD VDDD S2B sky130_fd_sc_hd__o22ai_1
Xc2b sel_true tap1_true sel_true_slow tap1_true_slow VSS VSS VDDD VDDD C2B sky130_fd_sc_hd__o22ai_1

Xs1a sel_bar tap0_bar sel_bar_slow tap0_bar_slow VSS VSS VDDD VDDD S1A sky130_fd_sc_hd__o22ai_1 ; two 8 um switches
Xc1a sel_bar tap0_true sel_bar_slow tap0_true_slow VSS VSS VDDD VDDD C1A sky130_fd_sc_hd__o22ai_1
Xs1b sel_true tap0_bar sel_true_slow tap0_bar_slow VSS VSS VDDD VDDD S1B sky130_fd_sc_hd__o22ai_1
Xc1b sel_true tap0_true sel_true_slow tap0_true_slow VSS VSS VDDD VDDD C1B sky130_fd_sc_hd__o22ai_1

* RETURN GATES
* The returns follow the 4-unit part, so each is the complement of its part
* gate and inherits the overlap.
Xrsa S4A VSS VSS VDDD VDDD RSA_B sky130_fd_sc_hd__inv_2 ; about 110 fF of PMOS gate
Xrca C4A VSS VSS VDDD VDDD RCA_B sky130_fd_sc_hd__inv_2
Xrsb S4B VSS VSS VDDD VDDD RSB_B sky130_fd_sc_hd__inv_2
Xrcb C4B VSS VSS VDDD VDDD RCB_B sky130_fd_sc_hd__inv_2

* READOUT
Xrda_1 rd_true sel_bar VSS VSS VDDD VDDD rda_int sky130_fd_sc_hd__nand2_1
Xrda_2 rda_int VSS VSS VDDD VDDD RDA sky130_fd_sc_hd__inv_2 ; about 0.2 pF of NMOS gate
Xrda_3 RDA VSS VSS VDDD VDDD RDA_B sky130_fd_sc_hd__inv_4 ; about 0.8 pF of PMOS gate

Xrdb_1 rd_true sel_true VSS VSS VDDD VDDD rdb_int sky130_fd_sc_hd__nand2_1
Xrdb_2 rdb_int VSS VSS VDDD VDDD RDB sky130_fd_sc_hd__inv_2
Xrdb_3 RDB VSS VSS VDDD VDDD RDB_B sky130_fd_sc_hd__inv_4

* RESET BOTH
* RD and RST together reset both integrators, which only the start-up window
* asks for. In normal operation they meet only while RD falls and RST rises,
* for as long as the skew between them. The RC filter passes the pair only
* after it has held for about 3 ns, so the integrating side never sees that
* overlap, whichever edge comes first.
Xboth_1 rd_true rst_true VSS VSS VDDD VDDD both_n sky130_fd_sc_hd__nand2_1
Xrboth both_n both_n_slow VSS sky130_fd_pr__res_high_po_0p35 l=45 ; 50 kohm, 5 ns with the MIM
Xcboth both_n_slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF
Xboth_2 both_n both_n_slow VSS VSS VDDD VDDD both sky130_fd_sc_hd__nor2_1

* RESET
* The idle side resets on RST once its own readout PMOS gate has risen past
* mid-rail, because that gate (about 0.8 pF) still conducts for several
* hundred ps after RD falls.
Xrsta_1 sel_bar both RDA_B both rst_true VSS VSS VDDD VDDD rsta_int sky130_fd_sc_hd__o221ai_1
Xrsta_2 rsta_int VSS VSS VDDD VDDD RSTA sky130_fd_sc_hd__inv_2 ; about 60 fF of NMOS gate
Xrsta_3 RSTA VSS VSS VDDD VDDD RSTA_B sky130_fd_sc_hd__inv_2 ; about 0.25 pF, edges not critical

Xrstb_1 sel_true both RDB_B both rst_true VSS VSS VDDD VDDD rstb_int sky130_fd_sc_hd__o221ai_1
Xrstb_2 rstb_int VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__inv_2
Xrstb_3 RSTB VSS VSS VDDD VDDD RSTB_B sky130_fd_sc_hd__inv_2

* CMFB PHASES
* Cross-coupled NOR pair fed back from the buffered outputs, so that one
* phase starts only after the other has fallen at the pins.
Xph1_1 clk_bar PH2 VSS VSS VDDD VDDD ph1_int sky130_fd_sc_hd__nor2_1
Xph1_2 ph1_int VSS VSS VDDD VDDD PH1_B sky130_fd_sc_hd__inv_1
Xph1_3 PH1_B VSS VSS VDDD VDDD PH1 sky130_fd_sc_hd__inv_1

Xph2_1 clk_true PH1 VSS VSS VDDD VDDD ph2_int sky130_fd_sc_hd__nor2_1
Xph2_2 ph2_int VSS VSS VDDD VDDD PH2_B sky130_fd_sc_hd__inv_1
Xph2_3 PH2_B VSS VSS VDDD VDDD PH2 sky130_fd_sc_hd__inv_1

.ends tap_driver
