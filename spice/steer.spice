.subckt steer D4P D2P D1P D4N D2N D1N RETP RETN AP AN BP BN
+ S4A C4A S2A C2A S1A C1A S4B C4B S2B C2B S1B C1B RSA_B RCA_B RSB_B RCB_B VDD VSS

* PART SWITCHES
* All 24 are equal. At ss_cold the gate drive is too small for triode, so
* each one passes its part current as a cascode and holds the part drain
* near VDD minus its threshold. W sets that drop and the junction load on
* the integrator inputs.
XMs4ap AP S4A D4P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; part drain 0.77 V at 107 uA, ss_cold
XMs4an AN S4A D4N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc4ap AN C4A D4P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc4an AP C4A D4N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMs4bp BP S4B D4P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMs4bn BN S4B D4N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc4bp BN C4B D4P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc4bn BP C4B D4N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above

XMs2ap AP S2A D2P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; equal to the 4-unit switches
XMs2an AN S2A D2N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc2ap AN C2A D2P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc2an AP C2A D2N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMs2bp BP S2B D2P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMs2bn BN S2B D2N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc2bp BN C2B D2P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc2bn BP C2B D2N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above

XMs1ap AP S1A D1P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; equal to the 4-unit switches
XMs1an AN S1A D1N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc1ap AN C1A D1P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc1an AP C1A D1N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMs1bp BP S1B D1P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMs1bn BN S1B D1N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc1bp BN C1B D1P VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above
XMc1bn BP C1B D1N VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as above

* RETURN SWITCHES
* Low-Vt with the well tied to the return node, so there is no body effect
* and the triode drop stays under 0.1 V at ss_cold. VDD is not used here.
XMrsap AP RSA_B RETP RETP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 96 mV at 115 uA, ss_cold
XMrsan AN RSA_B RETN RETN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
XMrcap AN RCA_B RETP RETP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
XMrcan AP RCA_B RETN RETN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
XMrsbp BP RSB_B RETP RETP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
XMrsbn BN RSB_B RETN RETN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
XMrcbp BN RCB_B RETP RETP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above
XMrcbn BP RCB_B RETN RETN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as above

.ends steer
