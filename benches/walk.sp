gemtap walk: every tap level under +30 mV and then -30 mV DC in one transient, reset window plus eighteen

.include benches/harness.inc
.include benches/stimulus/walk_retime.inc

* CONTROLS
* Sources written from the RTL, with each edge where the sequencer launches
* it, drive retime. The sequencer is left out of this bench because d_cosim
* adds about half to a run.

* DC INPUT
* The input steps to -30 mV 100 ns into window 9, which is discarded. The step
* then falls after the readout sample of window 8 and 60 ns ahead of window 10,
* and clear of both channels' window edges.
Vsrc srcp srcn PWL(0 30m 1540n 30m 1541n -30m)

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 2965n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* POSITIVE WALK
* Window w holds code w - 1 and is read 75 ns into window w + 1.
let code = 0
while code < 8
  let at_i = 395n + 160n * code
  let at_q = at_i + 5n
  meas tran walk_pos_i_$&code find out_i at=$&at_i
  meas tran walk_pos_q_$&code find out_q at=$&at_q
  let code = code + 1
end

* NEGATIVE WALK
* Windows 10 to 16 hold codes 1 to 7 and window 17 holds code 0, so every
* code is integrated on the same integrator as in the positive walk.
let code = 0
while code < 8
  let window = 9 + code
  if code = 0
    let window = 17
  end
  let at_i = 235n + 160n * window
  let at_q = at_i + 5n
  meas tran walk_neg_i_$&code find out_i at=$&at_i
  meas tran walk_neg_q_$&code find out_q at=$&at_q
  let code = code + 1
end
.endc

.end
