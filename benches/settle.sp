gemtap settle: readout steps of a full sample, every tap at +7/8 under a DC input alternating +30 mV and -30 mV by window

.include benches/harness_direct.inc
.include benches/stimulus/plus.inc

* CONTROLS
* Sources written from the RTL drive tap_driver without retime, because the
* readout settling does not rest on the I/Q timing, and retime's devices would
* add to every run of this bench.

* DC INPUT
* +30 mV in odd windows and -30 mV in even ones. Each step is a 1 ns ramp
* halfway between the I and the Q window boundaries, so each channel
* integrates about 2.5 ns of the other sign, which makes its samples about
* 3 % smaller than those of a full window. The steps lie 37 ns or more from
* every readout measurement.
Vsrc srcp srcn PWL(0 -30m 162n -30m 163n 30m 322n 30m 323n -30m 482n -30m 483n 30m 642n 30m 643n -30m)

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 725n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* READOUTS
* The readouts in windows 3 and 4 carry samples of opposite sign, so each output steps by
* twice its final value. The final value is taken 79 ns into the readout,
* just before the readout gate opens.
let errors = vector(4)
let window = 3
while window <= 4
  let start_i = 160n * window
  let start_q = start_i + 5n
  let early_i = start_i + 40n
  let final_i = start_i + 79n
  let early_q = start_q + 40n
  let final_q = start_q + 79n
  meas tran early_i_$&window find out_i at=$&early_i
  meas tran final_i_$&window find out_i at=$&final_i
  meas tran early_q_$&window find out_q at=$&early_q
  meas tran final_q_$&window find out_q at=$&final_q
  let slot = 2 * (window - 3)
  let errors[slot] = 100 * abs(early_i_$&window - final_i_$&window) / abs(final_i_$&window)
  let errors[slot + 1] = 100 * abs(early_q_$&window - final_q_$&window) / abs(final_q_$&window)
  let window = window + 1
end
let error_pct = vecmax(errors)
print error_pct
.endc

.end
