* The including deck supplies vdd, vddd and ibias and drives srcp-srcn, clk
* and the controls at the retime inputs with its own sources, or includes
* benches/sequencer.inc.

.include benches/harness_board.inc

* DEVICE UNDER TEST
Xdut inp inn outip outin outqp outqn ibias clk tapi2 tapi1 tapi0 seli rdi rsti
+ tapq2 tapq1 tapq0 selq rdq rstq vdd vddd 0 gemtap
