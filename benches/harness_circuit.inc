* The including deck supplies vdd, vddd and ibias and drives srcp-srcn,
* clk_drive, rst_n, tm1 and tm0 with its own sources.

.include benches/harness_board.inc
.include benches/sequencer.inc

* DEVICE UNDER TEST
Xdut inp inn outip outin outqp outqn ibias clk tapi2 tapi1 tapi0 seli rdi rsti
+ tapq2 tapq1 tapq0 selq rdq rstq vdd vddd 0 gemtap
