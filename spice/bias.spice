.subckt bias IBIAS VCM RETIP RETIN RETQP RETQN GMI GMQ INTIA INTIB INTQA INTQB VDD VSS

* REFERENCE
xndiode IBIAS IBIAS NDEGEN0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrndiode NDEGEN0 VSS VSS sky130_fd_pr__res_high_po_1p41 l=42 ; 10 kohm
xnmirror PGATE IBIAS NDEGEN1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnmirror NDEGEN1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=42

* The PMOS sources are low-Vt with each well tied to its own source, because a
* standard-Vt PMOS needs 1.2 V of gate drive at 20 uA at ss_cold.
xpdiode PGATE PGATE PREF PREF sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrpref1 PREF1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrpref2 PREF2 PREF1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrpref3 PREF3 PREF2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrpref4 PREF4 PREF3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrpref5 PREF PREF4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xcgate VDD PGATE sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, filters the reference noise

* GM RETURNS
* 120 uA each, six times the reference's density, 0.4 V of degeneration at tt.
xretip RETIP PGATE SRETIP SRETIP sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xrretip SRETIP VDD VSS sky130_fd_pr__res_high_po_1p41 l=13.265 ; 3.33 kohm
xretin RETIN PGATE SRETIN SRETIN sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xrretin SRETIN VDD VSS sky130_fd_pr__res_high_po_1p41 l=13.265 ; 3.33 kohm
xretqp RETQP PGATE SRETQP SRETQP sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xrretqp SRETQP VDD VSS sky130_fd_pr__res_high_po_1p41 l=13.265 ; 3.33 kohm
xretqn RETQN PGATE SRETQN SRETQN sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xrretqn SRETQN VDD VSS sky130_fd_pr__res_high_po_1p41 l=13.265 ; 3.33 kohm

* 20 UA SOURCES
xgmi GMI PGATE SGMI SGMI sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsgmi1 SGMI1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmi2 SGMI2 SGMI1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmi3 SGMI3 SGMI2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmi4 SGMI4 SGMI3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmi5 SGMI SGMI4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xgmq GMQ PGATE SGMQ SGMQ sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsgmq1 SGMQ1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmq2 SGMQ2 SGMQ1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmq3 SGMQ3 SGMQ2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmq4 SGMQ4 SGMQ3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsgmq5 SGMQ SGMQ4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xintia INTIA PGATE SINTIA SINTIA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsintia1 SINTIA1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintia2 SINTIA2 SINTIA1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintia3 SINTIA3 SINTIA2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintia4 SINTIA4 SINTIA3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintia5 SINTIA SINTIA4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xintib INTIB PGATE SINTIB SINTIB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsintib1 SINTIB1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintib2 SINTIB2 SINTIB1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintib3 SINTIB3 SINTIB2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintib4 SINTIB4 SINTIB3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintib5 SINTIB SINTIB4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xintqa INTQA PGATE SINTQA SINTQA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsintqa1 SINTQA1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqa2 SINTQA2 SINTQA1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqa3 SINTQA3 SINTQA2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqa4 SINTQA4 SINTQA3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqa5 SINTQA SINTQA4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xintqb INTQB PGATE SINTQB SINTQB sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsintqb1 SINTQB1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqb2 SINTQB2 SINTQB1 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqb3 SINTQB3 SINTQB2 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqb4 SINTQB4 SINTQB3 VSS sky130_fd_pr__res_high_po_1p41 l=16.15
xrsintqb5 SINTQB SINTQB4 VSS sky130_fd_pr__res_high_po_1p41 l=16.15

* COMMON-MODE REFERENCE
* 0.55 VDD from 20 equal units, 9 above and 11 below
xrdiv1 VDD DIV1 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv2 DIV1 DIV2 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv3 DIV2 DIV3 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv4 DIV3 DIV4 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv5 DIV4 DIV5 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv6 DIV5 DIV6 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv7 DIV6 DIV7 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv8 DIV7 DIV8 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv9 DIV8 VCM VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv10 VCM DIV10 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv11 DIV10 DIV11 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv12 DIV11 DIV12 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv13 DIV12 DIV13 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv14 DIV13 DIV14 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv15 DIV14 DIV15 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv16 DIV15 DIV16 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv17 DIV16 DIV17 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv18 DIV17 DIV18 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv19 DIV18 DIV19 VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xrdiv20 DIV19 VSS VSS sky130_fd_pr__res_high_po_0p69 l=18 ; 9 kohm
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF against the CMFB charge
.ends bias
