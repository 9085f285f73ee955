.subckt tap_driver TAP2 TAP1 TAP0 SEL RD RST CLK
+ S4A C4A S2A C2A S1A C1A S4B C4B S2B C2B S1B C1B RSA_B RCA_B RSB_B RCB_B
+ RDA RDA_B RDB RDB_B RSTA RSTA_B RSTB RSTB_B PH1 PH1_B PH2 PH2_B VDDD VSS

* INPUT CHAINS
* A part or return gate turns on from the early copies (stages 1 and 2) and
* off from the late ones (stages 5 and 6), so the old path of a part stays
* on for three to five stage delays after the new one (make before break).
* A steering switch conducts only in the top quarter of its gate swing, and
* gates that merely crossed at mid-rail would leave the part drain floating.
Xtap2_1 TAP2 VSS VSS VDDD VDDD tap2_bar sky130_fd_sc_hd__inv_2
Xtap2_2 tap2_bar VSS VSS VDDD VDDD tap2_true sky130_fd_sc_hd__inv_2
Xtap2_3 tap2_true VSS VSS VDDD VDDD tap2_stage3 sky130_fd_sc_hd__inv_1
Xtap2_4 tap2_stage3 VSS VSS VDDD VDDD tap2_stage4 sky130_fd_sc_hd__inv_1
Xtap2_5 tap2_stage4 VSS VSS VDDD VDDD tap2_bar_late sky130_fd_sc_hd__inv_1
Xtap2_6 tap2_bar_late VSS VSS VDDD VDDD tap2_true_late sky130_fd_sc_hd__inv_1

Xtap1_1 TAP1 VSS VSS VDDD VDDD tap1_bar sky130_fd_sc_hd__inv_1
Xtap1_2 tap1_bar VSS VSS VDDD VDDD tap1_true sky130_fd_sc_hd__inv_1
Xtap1_3 tap1_true VSS VSS VDDD VDDD tap1_stage3 sky130_fd_sc_hd__inv_1
Xtap1_4 tap1_stage3 VSS VSS VDDD VDDD tap1_stage4 sky130_fd_sc_hd__inv_1
Xtap1_5 tap1_stage4 VSS VSS VDDD VDDD tap1_bar_late sky130_fd_sc_hd__inv_1
Xtap1_6 tap1_bar_late VSS VSS VDDD VDDD tap1_true_late sky130_fd_sc_hd__inv_1

Xtap0_1 TAP0 VSS VSS VDDD VDDD tap0_bar sky130_fd_sc_hd__inv_1
Xtap0_2 tap0_bar VSS VSS VDDD VDDD tap0_true sky130_fd_sc_hd__inv_1
Xtap0_3 tap0_true VSS VSS VDDD VDDD tap0_stage3 sky130_fd_sc_hd__inv_1
Xtap0_4 tap0_stage3 VSS VSS VDDD VDDD tap0_stage4 sky130_fd_sc_hd__inv_1
Xtap0_5 tap0_stage4 VSS VSS VDDD VDDD tap0_bar_late sky130_fd_sc_hd__inv_1
Xtap0_6 tap0_bar_late VSS VSS VDDD VDDD tap0_true_late sky130_fd_sc_hd__inv_1

* SEL fans out to ten inputs. Its early stages are inv_4 so that it keeps
* pace with the tap chains, because a slow SEL eats the overlap at a window
* edge. The late stages of SEL and TAP2 are inv_1, because at ff_cold the
* old 4-unit gate otherwise breaks before the new one is made at a window edge.
Xsel_1 SEL VSS VSS VDDD VDDD sel_bar sky130_fd_sc_hd__inv_4
Xsel_2 sel_bar VSS VSS VDDD VDDD sel_true sky130_fd_sc_hd__inv_4
Xsel_3 sel_true VSS VSS VDDD VDDD sel_stage3 sky130_fd_sc_hd__inv_1
Xsel_4 sel_stage3 VSS VSS VDDD VDDD sel_stage4 sky130_fd_sc_hd__inv_1
Xsel_5 sel_stage4 VSS VSS VDDD VDDD sel_bar_late sky130_fd_sc_hd__inv_1
Xsel_6 sel_bar_late VSS VSS VDDD VDDD sel_true_late sky130_fd_sc_hd__inv_1

Xrd_1 RD VSS VSS VDDD VDDD rd_bar sky130_fd_sc_hd__inv_1
Xrd_2 rd_bar VSS VSS VDDD VDDD rd_true sky130_fd_sc_hd__inv_1

Xrst_1 RST VSS VSS VDDD VDDD rst_bar sky130_fd_sc_hd__inv_1
Xrst_2 rst_bar VSS VSS VDDD VDDD rst_true sky130_fd_sc_hd__inv_1
Xrst_3 rst_true VSS VSS VDDD VDDD rst_stage3 sky130_fd_sc_hd__inv_1
Xrst_4 rst_bar rst_stage3 VSS VSS VDDD VDDD rst_ready sky130_fd_sc_hd__nor2_1

Xclk_1 CLK VSS VSS VDDD VDDD clk_bar sky130_fd_sc_hd__inv_1
Xclk_2 clk_bar VSS VSS VDDD VDDD clk_true sky130_fd_sc_hd__inv_1

* PART GATES
* A part gate drives one steering switch per unit on each side, so the 4-unit
* gates are a22o_4 and the 1-unit gates a22o_1.
Xs4a sel_true tap2_true sel_true_late tap2_true_late VSS VSS VDDD VDDD S4A sky130_fd_sc_hd__a22o_4
Xc4a sel_true tap2_bar sel_true_late tap2_bar_late VSS VSS VDDD VDDD C4A sky130_fd_sc_hd__a22o_4
Xs4b sel_bar tap2_true sel_bar_late tap2_true_late VSS VSS VDDD VDDD S4B sky130_fd_sc_hd__a22o_4
Xc4b sel_bar tap2_bar sel_bar_late tap2_bar_late VSS VSS VDDD VDDD C4B sky130_fd_sc_hd__a22o_4

Xs2a sel_true tap1_true sel_true_late tap1_true_late VSS VSS VDDD VDDD S2A sky130_fd_sc_hd__a22o_2
Xc2a sel_true tap1_bar sel_true_late tap1_bar_late VSS VSS VDDD VDDD C2A sky130_fd_sc_hd__a22o_2
Xs2b sel_bar tap1_true sel_bar_late tap1_true_late VSS VSS VDDD VDDD S2B sky130_fd_sc_hd__a22o_2
Xc2b sel_bar tap1_bar sel_bar_late tap1_bar_late VSS VSS VDDD VDDD C2B sky130_fd_sc_hd__a22o_2

Xs1a sel_true tap0_true sel_true_late tap0_true_late VSS VSS VDDD VDDD S1A sky130_fd_sc_hd__a22o_1
Xc1a sel_true tap0_bar sel_true_late tap0_bar_late VSS VSS VDDD VDDD C1A sky130_fd_sc_hd__a22o_1
Xs1b sel_bar tap0_true sel_bar_late tap0_true_late VSS VSS VDDD VDDD S1B sky130_fd_sc_hd__a22o_1
Xc1b sel_bar tap0_bar sel_bar_late tap0_bar_late VSS VSS VDDD VDDD C1B sky130_fd_sc_hd__a22o_1

* RETURN GATES
Xrsa sel_bar tap2_bar sel_bar_late tap2_bar_late VSS VSS VDDD VDDD RSA_B sky130_fd_sc_hd__o22a_2
Xrca sel_bar tap2_true sel_bar_late tap2_true_late VSS VSS VDDD VDDD RCA_B sky130_fd_sc_hd__o22a_2
Xrsb sel_true tap2_bar sel_true_late tap2_bar_late VSS VSS VDDD VDDD RSB_B sky130_fd_sc_hd__o22a_2
Xrcb sel_true tap2_true sel_true_late tap2_true_late VSS VSS VDDD VDDD RCB_B sky130_fd_sc_hd__o22a_2

* READOUT
* The complement is buffered from the logic output, not from the true
* output, so that it does not wait for the true side to slew its load.
Xrda_1 rd_true sel_bar VSS VSS VDDD VDDD rda_int sky130_fd_sc_hd__nand2_1
Xrda_2 rda_int VSS VSS VDDD VDDD RDA sky130_fd_sc_hd__inv_2
Xrda_3 rda_int VSS VSS VDDD VDDD rda_buffer sky130_fd_sc_hd__inv_1
Xrda_4 rda_buffer VSS VSS VDDD VDDD RDA_B sky130_fd_sc_hd__inv_4

Xrdb_1 rd_true sel_true VSS VSS VDDD VDDD rdb_int sky130_fd_sc_hd__nand2_1
Xrdb_2 rdb_int VSS VSS VDDD VDDD RDB sky130_fd_sc_hd__inv_2
Xrdb_3 rdb_int VSS VSS VDDD VDDD rdb_buffer sky130_fd_sc_hd__inv_1
Xrdb_4 rdb_buffer VSS VSS VDDD VDDD RDB_B sky130_fd_sc_hd__inv_4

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
* A reset gate turns on only once its own readout PMOS gate has risen past
* mid-rail, because the readout PMOS (about 0.8 pF of gate) is still
* conducting for several hundred ps after RD falls. RST rises two stages
* late as well.
Xrsta_1 sel_bar_late both RDA_B both rst_ready VSS VSS VDDD VDDD rsta_int sky130_fd_sc_hd__o221ai_1
Xrsta_2 rsta_int VSS VSS VDDD VDDD RSTA sky130_fd_sc_hd__inv_2
Xrsta_3 rsta_int VSS VSS VDDD VDDD rsta_buffer sky130_fd_sc_hd__inv_1
Xrsta_4 rsta_buffer VSS VSS VDDD VDDD RSTA_B sky130_fd_sc_hd__inv_4

Xrstb_1 sel_true_late both RDB_B both rst_ready VSS VSS VDDD VDDD rstb_int sky130_fd_sc_hd__o221ai_1
Xrstb_2 rstb_int VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__inv_2
Xrstb_3 rstb_int VSS VSS VDDD VDDD rstb_buffer sky130_fd_sc_hd__inv_1
Xrstb_4 rstb_buffer VSS VSS VDDD VDDD RSTB_B sky130_fd_sc_hd__inv_4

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
