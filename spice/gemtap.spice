.subckt iq_pair INP INN OUTIP OUTIN OUTQP OUTQN IBIAS CLK
+ TAPI2 TAPI1 TAPI0 SELI RDI RSTI TAPQ2 TAPQ1 TAPQ0 SELQ RDQ RSTQ VDD VDDD VSS

Xbias IBIAS vcm retip retin retqp retqn gmi gmq intia intib intqa intqb VDD VSS bias

Xi INP INN TAPI2 TAPI1 TAPI0 SELI RDI RSTI CLK OUTIP OUTIN vcm retip retin gmi intia intib VDD VDDD VSS channel
Xq INP INN TAPQ2 TAPQ1 TAPQ0 SELQ RDQ RSTQ CLK OUTQP OUTQN vcm retqp retqn gmq intqa intqb VDD VDDD VSS channel

* ESTIMATED WIRE LOADS
* Not extracted: the returns and Vcm run from the bias block to both channels.
Cw_vcm vcm VSS 200f
Cw_retip retip VSS 100f
Cw_retin retin VSS 100f
Cw_retqp retqp VSS 100f
Cw_retqn retqn VSS 100f
Cw_inp INP VSS 100f
Cw_inn INN VSS 100f

.ends iq_pair

.subckt gemtap INP INN OUTIP OUTIN OUTQP OUTQN IBIAS CLK
+ TAPI2 TAPI1 TAPI0 SELI RDI RSTI TAPQ2 TAPQ1 TAPQ0 SELQ RDQ RSTQ VDD VDDD VSS

Xretime TAPI2 TAPI1 TAPI0 SELI RDI RSTI TAPQ2 TAPQ1 TAPQ0 SELQ RDQ RSTQ CLK
+ tapi2_r tapi1_r tapi0_r seli_r rdi_r rsti_r tapq2_r tapq1_r tapq0_r selq_r rdq_r rstq_r VDDD VSS retime

Xpair INP INN OUTIP OUTIN OUTQP OUTQN IBIAS CLK
+ tapi2_r tapi1_r tapi0_r seli_r rdi_r rsti_r tapq2_r tapq1_r tapq0_r selq_r rdq_r rstq_r VDD VDDD VSS iq_pair

* ESTIMATED WIRE LOADS
* Not extracted: retime to both tap drivers. Each of the twelve wires has the
* same load, so that the I and Q controls leave retime together.
Cw_tapi2 tapi2_r VSS 10f
Cw_tapi1 tapi1_r VSS 10f
Cw_tapi0 tapi0_r VSS 10f
Cw_seli seli_r VSS 10f
Cw_rdi rdi_r VSS 10f
Cw_rsti rsti_r VSS 10f
Cw_tapq2 tapq2_r VSS 10f
Cw_tapq1 tapq1_r VSS 10f
Cw_tapq0 tapq0_r VSS 10f
Cw_selq selq_r VSS 10f
Cw_rdq rdq_r VSS 10f
Cw_rstq rstq_r VSS 10f

.ends gemtap
