.subckt integrator_ota INP INN OUTP OUTN CMC IB VDD VSS

* BIAS
XMb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA a unit
XMb1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA into XMb2
XMb2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; only feeds XMb5
XMb3 vbcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA into XMb4
XMb4 vbcp vbcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 m=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.17 to 0.23 V on XM3p/n
XMb5 vbcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA into XMb6
XMb6 vbcn vbcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.2 to 0.3 V on the sinks

* INPUT PAIR
* Each side is split in two. The second half drives a 1:3 PMOS mirror into
* the opposite fold node, which recycles its current (recycling folded
* cascode), so gm and slew rate are about twice those of a plain folded
* cascode at the same supply current.
XM1a foldn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58 ; weak inversion, gm/Id near 20
XM1b mirn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58 ; as XM1a
XM2a foldp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58 ; as XM1a
XM2b mirp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 ad=29 as=29 pd=200.58 ps=200.58 ; as XM1a
XM0 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 320 uA, 0.25 V at ss_cold

* RECYCLING MIRRORS
* Each diode sits behind a copy of the output cascode, so its drain is at the
* fold node voltage and the 1:3 ratio holds at Vsd = 0.2 V.
XM3dn mirnx mirn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 80 uA
XM3dp mirpx mirp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XM3dn
XM3cn mirn vbcp mirnx VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; XM4p density
XM3cp mirp vbcp mirpx VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; as XM3cn
XM3p foldp mirn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 240 uA, Vdsat 0.1 to 0.15 V
XM3n foldn mirp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XM3p

* KEEPERS
* The mirrors carry no current while the input pair is off, so the OTA has a
* dead state with both outputs at ground, which the reset gates hold and the
* operating point can find. A fixed source into each fold node removes it.
XM3kp foldp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA, twice XMb2
XM3kn foldn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XM3kp

* CASCODES AND SINKS
XM4p OUTP vbcp foldp VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 ; Vdsat 0.15 V at ss_hot for the top of the swing
XM4n OUTN vbcp foldn VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 ; as XM4p
XM5p OUTP vbcn sinkp VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; L for output resistance
XM5n OUTN vbcn sinkn VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as XM5p
XM6p sinkp CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 175 uA near CMC = IB, keeper included
XM6n sinkn CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=19 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XM6p

* COMPENSATION
* Across the outputs, so it loads the differential loop alone. It sets the
* phase margin in integration and reset, where Ch is disconnected.
XCcomp OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85 ; 3.2 pF
.ends integrator_ota


.subckt integrator_cmfb OUTP OUTN CMC VCM VREF PH1 PH1_B PH2 PH2_B VDD VSS

* SENSE CAPACITORS
XCcp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
XCcn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* REFRESH CAPACITORS
* Kept small because each PH2 pulls the outputs toward Vcm by Cr/Cload of
* the held sample, which shows as ripple during readout. The minimum-size
* switches carry equal NMOS and PMOS gate areas to keep their charge
* injection off the 20 fF.
XCrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF
XCrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF

* PH1 CHARGE TO VCM AND VREF
XS1pn rtp PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, gate area equal to the PMOS
XS1pp rtp PH1_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XS1nn rtn PH1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn
XS1np rtn PH1_B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XS2p rbp PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn
XS2n rbn PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn

* PH2 SHARE WITH THE SENSE CAPACITORS
XS3pn rtp PH2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn
XS3pp rtp PH2_B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XS3nn rtn PH2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn
XS3np rtn PH2_B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XS4p rbp PH2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn
XS4n rbn PH2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XS1pn

.ends integrator_cmfb


.subckt integrator_feedback INP INN OUTP OUTN RST RST_B VSS

* FEEDBACK CAPACITORS
XCsp OUTN INP sky130_fd_pr__cap_mim_m3_1 w=117.1 l=117.1 ; 27.5 pF centres the gain between ss_hot and ff_cold
XCsn OUTP INN sky130_fd_pr__cap_mim_m3_1 w=117.1 l=117.1 ; own instance for its own mismatch draw

* RESET GATES
* The PMOS well is tied to the output side, so the gate has no body effect
* once both sides meet near Vcm. 265 ohm at ss_cold.
XMrpn OUTN RST INP VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; with XMrpp under 320 ohm at ss_cold
XMrpp OUTN RST_B INP OUTN sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; carries most of the current near Vcm
XMrnn OUTP RST INN VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; as XMrpn
XMrnp OUTP RST_B INN OUTP sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; as XMrpp

.ends integrator_feedback


.subckt integrator INP INN OUTP OUTN RST RST_B PH1 PH1_B PH2 PH2_B VCM IB VDD VSS
Xota INP INN OUTP OUTN cmc IB VDD VSS integrator_ota
Xcmfb OUTP OUTN cmc VCM vref PH1 PH1_B PH2 PH2_B VDD VSS integrator_cmfb
Xfb INP INN OUTP OUTN RST RST_B VSS integrator_feedback

* CMFB REFERENCE
* A 1/16 replica of one OTA half, inputs at Vcm, whose diode-connected sink
* gives the gate voltage at which the sinks balance the fold, keeper and input
* currents. The CMFB holds the control node at this reference, so the output
* common mode lands on Vcm at every corner. The devices keep the OTA's
* geometry, densities and bias, and every drain but the output sits where the
* OTA's does. XR6 is 5 % wider than 19/16 of a unit because the replica
* output sits at one sink Vgs, 0.1 to 0.3 V below Vcm, which raises its fold
* node current. The wider sink lowers the reference by the 4 to 5 mV that
* this costs.
XRb1 rvbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMb1
XRb2 rvbp rvbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMb2
XRb3 rvbcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMb3
XRb4 rvbcp rvbcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; as XMb4
XRb5 rvbcn rvbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XMb5
XRb6 rvbcn rvbcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XMb6
XR0 rtail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA, one XM0 unit for two inputs
XR1a rfold VCM rtail VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.3 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 ; XM1a over 16
XR1b rmir VCM rtail VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.3 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 ; as XR1a
XR3d rmirx rmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; XM3dn over 16
XR3c rmir rvbcp rmirx VDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 ad=1.363 as=1.363 pd=9.98 ps=9.98 ; XM3cn over 16
XR3 rfold rmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; XM3n over 16, same unit as XR3d
XRk rfold rvbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; XM3kn over 16
XR4 vref rvbcp rfold VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=0.35 ad=2.726 as=2.726 pd=19.38 ps=19.38 ; XM4n over 16
XR5 vref rvbcn rsink VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; XM5n over 16
XR6 rsink vref VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 20/16 of a unit, as explained above
.ends integrator
