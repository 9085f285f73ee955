gemtap image with a 49/51 clock: the falling edge and the Q controls 100 ps early, reset window plus nine

.include benches/harness.inc
.include benches/stimulus/normal_duty49.inc

* CONTROLS
* Sources written from the RTL, with each edge where the sequencer launches
* it, drive retime. The sequencer is left out of this bench because d_cosim
* adds about half to a run.

* TONE
Vsrc srcp srcn SIN(0 0.1 50.78125e6 0 0 30)

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 1525n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* SAMPLES
* Window k + 1 is read in the next window, 75 ns after that readout starts.
let k = 0
while k < 8
  let at_i = 395n + 160n * k
  let at_q = at_i + 5n
  meas tran i_sample_$&k find out_i at=$&at_i
  meas tran q_sample_$&k find out_q at=$&at_q
  let k = k + 1
end

* FIT INPUTS
let sample_count = 8
let sample_period = 160e-9
let tone_offset = 781.25e3
* The fit removes the nominal 5 ns, as the baseband does, so the 100 ps
* of duty error stays in the phase imbalance.
let q_delay = 5e-9
print sample_count sample_period tone_offset q_delay
.endc

.end
