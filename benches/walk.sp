gemtap walk: every tap level under +30 mV and -30 mV DC, reset window plus nine

.include benches/harness.inc
.include benches/stimulus/walk.inc

* DC INPUT
Vsrc srcp srcn DC 30m

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1

* POSITIVE WALK
* Window w holds code w - 1 and is read 75 ns into window w + 1.
tran 1n 1525n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
let code = 0
while code < 8
  let at_i = 395n + 160n * code
  let at_q = at_i + 5n
  meas tran walk_pos_i_$&code find out_i at=$&at_i
  meas tran walk_pos_q_$&code find out_q at=$&at_q
  let code = code + 1
end

* NEGATIVE WALK
* Same sample, so the same mismatch draw.
alter @vsrc[dc] = -30m
tran 1n 1525n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
let code = 0
while code < 8
  let at_i = 395n + 160n * code
  let at_q = at_i + 5n
  meas tran walk_neg_i_$&code find out_i at=$&at_i
  meas tran walk_neg_q_$&code find out_q at=$&at_q
  let code = code + 1
end
.endc

.end
