.subckt channel INP INN TAP2 TAP1 TAP0 SEL RD RST CLK OUTP OUTN VCM RETP RETN IBGM IBA IBB VDD VDDD VSS

* FRONT END
Xgm INP INN d4p d2p d1p d4n d2n d1n IBGM VDD VSS gm_splitter
Xsteer d4p d2p d1p d4n d2n d1n RETP RETN ap an bp bn
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b VDD VSS steer

* CONTROL
Xdriver TAP2 TAP1 TAP0 SEL RD RST CLK
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b
+ rda rda_b rdb rdb_b rsta rsta_b rstb rstb_b ph1 ph1_b ph2 ph2_b VDDD VSS tap_driver

* INTEGRATORS
Xinta ap an aoutp aoutn rsta rsta_b ph1 ph1_b ph2 ph2_b VCM IBA VDD VSS integrator
Xintb bp bn boutp boutn rstb rstb_b ph1 ph1_b ph2 ph2_b VCM IBB VDD VSS integrator

* READOUT
Xread aoutp aoutn boutp boutn rda rda_b rdb rdb_b OUTP OUTN VDD VSS readout

* ESTIMATED WIRE LOADS
* Between blocks, not extracted. The drawn core carries its own part-drain
* wiring up to its ports (21 to 29 fF), so only the run from there to the
* switch row is estimated here. The integrator inputs and outputs run to the
* far capacitor banks.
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

.ends channel
