* The including deck drives srcp-srcn, clk and the controls at the retime
* inputs with its own sources, or includes benches/sequencer.inc.

.include benches/harness_circuit.inc
.include benches/supplies.inc
Xhelper_ia xdut.xpair.xi.xinta.cmc xdut.xpair.xi.xinta.vref xdut.xpair.xi.aoutp xdut.xpair.xi.aoutn xdut.xpair.vcm cmfb_op_helper
Xhelper_ib xdut.xpair.xi.xintb.cmc xdut.xpair.xi.xintb.vref xdut.xpair.xi.boutp xdut.xpair.xi.boutn xdut.xpair.vcm cmfb_op_helper
Xhelper_qa xdut.xpair.xq.xinta.cmc xdut.xpair.xq.xinta.vref xdut.xpair.xq.aoutp xdut.xpair.xq.aoutn xdut.xpair.vcm cmfb_op_helper
Xhelper_qb xdut.xpair.xq.xintb.cmc xdut.xpair.xq.xintb.vref xdut.xpair.xq.boutp xdut.xpair.xq.boutn xdut.xpair.vcm cmfb_op_helper
