gemtap alias: 65.625 MHz against 50 MHz, two tone phases each, one transient, reset window plus twelve

.include benches/harness_direct.inc
.include benches/stimulus/normal.inc

* CONTROLS
* Sources written from the RTL drive tap_driver without retime, because the
* rejection of a tone does not rest on the I/Q timing, and retime's devices
* would add to every run of this bench.

* TONE
* Four settings in one transient, each on one window of integrator A and one
* of B, with a discarded window between settings:
*   50 MHz at 0 degrees      windows 1 (A) and 2 (B)
*   50 MHz at 90 degrees     windows 4 (B) and 5 (A)
*   65.625 MHz at 0 degrees  windows 7 (A) and 8 (B)
*   65.625 MHz at 90 degrees windows 10 (B) and 11 (A)
* Each tone is started 160 ns ahead of its A window, so every window sees the
* phase that it saw in a run of its own from t = 0.
* The tone changes 100 ns into each discarded window (3, 6 and 9), after the
* readout sample of the window before and 60 ns ahead of the next, with a 1 ns
* crossfade because a B source sets no breakpoint.
.param amplitude = 0.1
.func gate(at) {min(max((time - at) / 1n, 0), 1)}
.func tone(freq, start, degrees) {amplitude * sin(2 * pi * freq * (time - start) + degrees * pi / 180)}
Bsrc srcp srcn V = tone(50e6, 0, 0) * (1 - gate(580n))
+ + tone(50e6, 640n, 90) * (gate(580n) - gate(1060n))
+ + tone(65.625e6, 960n, 0) * (gate(1060n) - gate(1540n))
+ + tone(65.625e6, 1600n, 90) * gate(1540n)

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 2005n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* SAMPLES
* A channel's response to a tone is the root sum of squares of its samples
* at the two phases. Window w is read 75 ns into window w + 1.
compose windows_a values 1 5 7 11
compose windows_b values 2 4 8 10
let squares = vector(8) * 0
let run = 0
while run < 4
  let at_a = 235n + 160n * windows_a[run]
  let at_b = 235n + 160n * windows_b[run]
  let at_qa = at_a + 5n
  let at_qb = at_b + 5n
  meas tran i_a_run$&run find out_i at=$&at_a
  meas tran i_b_run$&run find out_i at=$&at_b
  meas tran q_a_run$&run find out_q at=$&at_qa
  meas tran q_b_run$&run find out_q at=$&at_qb
  let row = 4 * floor(run / 2)
  let squares[row] = squares[row] + i_a_run$&run^2
  let squares[row + 1] = squares[row + 1] + i_b_run$&run^2
  let squares[row + 2] = squares[row + 2] + q_a_run$&run^2
  let squares[row + 3] = squares[row + 3] + q_b_run$&run^2
  let run = run + 1
end

* REJECTION
* Worst of the two channels and the two integrators of each.
let passband = sqrt(squares[0,3])
let alias = sqrt(squares[4,7])
let rejections = 20 * log10(passband / alias)
let rejection_db = vecmin(rejections)
let passband_i = passband[0]
let alias_i = alias[0]
print passband_i alias_i rejection_db
.endc

.end
