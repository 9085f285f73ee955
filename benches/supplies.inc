* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdd ibias 20u

* OPERATING POINT HELPERS
.include benches/cmfb_op_helper.inc
