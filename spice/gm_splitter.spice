* ONE SIDE
* REG is the regulator output and GATE the units' gates. gm_splitter joins them,
* and the loop testbench breaks the loop between them.
.subckt gm_side IN D4 D2 D1 REG GATE NBIAS PBIAS VDD VSS

* input resistor
xrin IN VS VSS sky130_fd_pr__res_high_po_5p73 l=7.55 ; 500 ohm, 43 um2 for matching

* splitter units, one instance each for their own mismatch draws
xu1 D4 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2 D4 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3 D4 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4 D4 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu5 D2 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu6 D2 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu7 D1 GATE VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Low-Vt units leave the PMOS load 0.3 V at ss_cold. Standard-Vt units need about
* 0.14 V more gate drive, which takes the load to the edge of triode.

* regulating amplifier
xreg REG VS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.45 ad=69.6 as=69.6 pd=480.58 ps=480.58 ; weak inversion for low VS
xload REG PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 ; 0.13 V saturation voltage
xcomp GATE VS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; compensation, 0.13 pF

* sink
xsink VS NBIAS SINK VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; six times the IBN diode
xrsink SINK VSS VSS sky130_fd_pr__res_high_po_2p85 l=13.38 ; 1.67 kohm, 0.2 V at 120 uA
.ends gm_side

* SHARED BIAS
.subckt gm_bias IBN PBIAS VDD VSS

* IBN diode, a sixth of each sink
* Low-Vt keeps IBN near 0.9 V at ss_cold, so the PMOS source feeding it has room
* for its degeneration.
xdiode IBN IBN DEGEN1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdiode1 DEGEN1 DEGEN2 VSS sky130_fd_pr__res_high_po_2p85 l=16.3
xrdiode2 DEGEN2 DEGEN3 VSS sky130_fd_pr__res_high_po_2p85 l=16.3
xrdiode3 DEGEN3 DEGEN4 VSS sky130_fd_pr__res_high_po_2p85 l=16.3
xrdiode4 DEGEN4 DEGEN5 VSS sky130_fd_pr__res_high_po_2p85 l=16.3
xrdiode5 DEGEN5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=16.3
xcibn IBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, filters the bias noise

* regulator load bias
xmirror PBIAS IBN MIRROR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmirror MIRROR VSS VSS sky130_fd_pr__res_high_po_1p41 l=42 ; 10 kohm
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 1:12
.ends gm_bias

.subckt gm_splitter INP INN D4P D2P D1P D4N D2N D1N IBN VDD VSS
xbias IBN PBIAS VDD VSS gm_bias
xp INP D4P D2P D1P GP GP IBN PBIAS VDD VSS gm_side
xn INN D4N D2N D1N GN GN IBN PBIAS VDD VSS gm_side
.ends gm_splitter
