* The including deck drives srcp-srcn with its own source.

.include benches/harness_circuit.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdd ibias 20u

* OPERATING POINT HELPERS
.include benches/cmfb_op_helper.inc
Xhelper_ia xdut.xi.xinta.cmc xdut.xi.xinta.vref xdut.xi.aoutp xdut.xi.aoutn xdut.vcm cmfb_op_helper
Xhelper_ib xdut.xi.xintb.cmc xdut.xi.xintb.vref xdut.xi.boutp xdut.xi.boutn xdut.vcm cmfb_op_helper
Xhelper_qa xdut.xq.xinta.cmc xdut.xq.xinta.vref xdut.xq.aoutp xdut.xq.aoutn xdut.vcm cmfb_op_helper
Xhelper_qb xdut.xq.xintb.cmc xdut.xq.xintb.vref xdut.xq.boutp xdut.xq.boutn xdut.vcm cmfb_op_helper
