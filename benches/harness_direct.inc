* The including deck drives srcp-srcn and the controls with its own sources.

.include benches/harness_direct_circuit.inc
.include benches/supplies.inc
Xhelper_ia xdut.xi.xinta.cmc xdut.xi.xinta.vref xdut.xi.aoutp xdut.xi.aoutn xdut.vcm cmfb_op_helper
Xhelper_ib xdut.xi.xintb.cmc xdut.xi.xintb.vref xdut.xi.boutp xdut.xi.boutn xdut.vcm cmfb_op_helper
Xhelper_qa xdut.xq.xinta.cmc xdut.xq.xinta.vref xdut.xq.aoutp xdut.xq.aoutn xdut.vcm cmfb_op_helper
Xhelper_qb xdut.xq.xintb.cmc xdut.xq.xintb.vref xdut.xq.boutp xdut.xq.boutn xdut.vcm cmfb_op_helper
