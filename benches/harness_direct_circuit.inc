* The including deck supplies vdd, vddd and ibias and drives srcp-srcn and
* the controls at the tap_driver inputs with its own sources.

.include benches/harness_board.inc

* DEVICE UNDER TEST
* The pair of channels without retime.
Xdut inp inn outip outin outqp outqn ibias clk tapi2 tapi1 tapi0 seli rdi rsti
+ tapq2 tapq1 tapq0 selq rdq rstq vdd vddd 0 iq_pair
