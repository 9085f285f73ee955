* HELD CHANNEL
* The channel's own netlist plus a noiseless resistor across each Cs and a
* servo on each CMFB control node, as in the whole-circuit harness, which
* give the integrators a DC operating point for .ac and .noise. 0 V sources
* read the current into integrator A and each part's current into steer.
.subckt channel_held INP INN TAP2 TAP1 TAP0 SEL RD RST CLK OUTP OUTN VCM RETP RETN IBGM IBA IBB VDD VDDD VSS
Xgm INP INN d4p d2p d1p d4n d2n d1n IBGM VDD VSS gm_splitter
Vpart_4p d4p s4p 0
Vpart_2p d2p s2p 0
Vpart_1p d1p s1p 0
Vpart_4n d4n s4n 0
Vpart_2n d2n s2n 0
Vpart_1n d1n s1n 0
Xsteer s4p s2p s1p s4n s2n s1n RETP RETN sense_ap sense_an bp bn
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b VDD VSS steer
Vsense_ap sense_ap ap 0
Vsense_an sense_an an 0
Xdriver TAP2 TAP1 TAP0 SEL RD RST CLK
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b
+ rda rda_b rdb rdb_b rsta rsta_b rstb rstb_b ph1 ph1_b ph2 ph2_b VDDD VSS tap_driver
Xinta ap an aoutp aoutn rsta rsta_b ph1 ph1_b ph2 ph2_b VCM IBA VDD VSS integrator
Xintb bp bn boutp boutn rstb rstb_b ph1 ph1_b ph2 ph2_b VCM IBB VDD VSS integrator
Xread aoutp aoutn boutp boutn rda rda_b rdb rdb_b OUTP OUTN VDD VSS readout
Rheld_ap ap aoutn 20k noisy=0
Rheld_an an aoutp 20k noisy=0
Rheld_bp bp boutn 20k noisy=0
Rheld_bn bn boutp 20k noisy=0
Xhelpa xinta.cmc xinta.vref aoutp aoutn VCM cmfb_op_helper
Xhelpb xintb.cmc xintb.vref boutp boutn VCM cmfb_op_helper

* WIRE LOADS
* As estimated in the channel's netlist.
Cw_d4p d4p VSS 10f
Cw_d2p d2p VSS 10f
Cw_d1p d1p VSS 10f
Cw_d4n d4n VSS 10f
Cw_d2n d2n VSS 10f
Cw_d1n d1n VSS 10f
Cw_ap ap VSS 50f
Cw_an an VSS 50f
Cw_bp bp VSS 50f
Cw_bn bn VSS 50f
Cw_aoutp aoutp VSS 40f
Cw_aoutn aoutn VSS 40f
Cw_boutp boutp VSS 40f
Cw_boutn boutn VSS 40f
.ends channel_held
