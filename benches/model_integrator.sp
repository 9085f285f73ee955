gemtap model, integrator block: charge gain, offset, leak and readout of the four integrators

.include benches/harness_direct.inc
.include benches/stimulus/normal.inc

* CONTROLS
* Sources written from the RTL drive tap_driver without retime, because
* these figures do not rest on the I/Q timing.

* TEST CHARGE
* The EMF is held at zero, and a differential current of 50 uA is added at
* the inputs of each integrator for 156 ns of each of the first two windows
* it integrates, positive and then negative: A in windows 1 and 3 and B in
* windows 2 and 4, Q 5 ns after I. The difference of the two cancels what the
* mismatch of the Gm and returns integrates at zero EMF. Each pulse starts
* 2 ns into the window, after the reset gate's charge has settled.
Vsrc srcp srcn DC 0
Iia_p 0 xdut.xi.ap PWL(0 0 162n 0 162.1n 25u 318n 25u 318.1n 0 482n 0 482.1n -25u 638n -25u 638.1n 0)
Iia_n 0 xdut.xi.an PWL(0 0 162n 0 162.1n -25u 318n -25u 318.1n 0 482n 0 482.1n 25u 638n 25u 638.1n 0)
Iib_p 0 xdut.xi.bp PWL(0 0 322n 0 322.1n 25u 478n 25u 478.1n 0 642n 0 642.1n -25u 798n -25u 798.1n 0)
Iib_n 0 xdut.xi.bn PWL(0 0 322n 0 322.1n -25u 478n -25u 478.1n 0 642n 0 642.1n 25u 798n 25u 798.1n 0)
Iqa_p 0 xdut.xq.ap PWL(0 0 167n 0 167.1n 25u 323n 25u 323.1n 0 487n 0 487.1n -25u 643n -25u 643.1n 0)
Iqa_n 0 xdut.xq.an PWL(0 0 167n 0 167.1n -25u 323n -25u 323.1n 0 487n 0 487.1n 25u 643n 25u 643.1n 0)
Iqb_p 0 xdut.xq.bp PWL(0 0 327n 0 327.1n 25u 483n 25u 483.1n 0 647n 0 647.1n -25u 803n -25u 803.1n 0)
Iqb_n 0 xdut.xq.bn PWL(0 0 327n 0 327.1n -25u 483n -25u 483.1n 0 647n 0 647.1n 25u 803n 25u 803.1n 0)

.save v(outip) v(outin) v(outqp) v(outqn)
+ v(xdut.xi.aoutp) v(xdut.xi.aoutn) v(xdut.xi.boutp) v(xdut.xi.boutn)
+ v(xdut.xq.aoutp) v(xdut.xq.aoutn) v(xdut.xq.boutp) v(xdut.xq.boutn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 881n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
let int_ia = v(xdut.xi.aoutp) - v(xdut.xi.aoutn)
let int_ib = v(xdut.xi.boutp) - v(xdut.xi.boutn)
let int_qa = v(xdut.xq.aoutp) - v(xdut.xq.aoutn)
let int_qb = v(xdut.xq.boutp) - v(xdut.xq.boutn)
set wr_singlescale
set wr_vecnames
wrdata model_integrator.txt out_i out_q int_ia int_ib int_qa int_qb
.endc

.end
