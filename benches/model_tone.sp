gemtap model, short tone: 100 mV 50 MHz tone, reset window, one window and its readout

.include benches/harness.inc
.include benches/stimulus/normal_retime.inc

* CONTROLS
* Sources written from the RTL, with each edge where the sequencer launches
* it, drive retime, as in the image bench.

* TONE
* As in the tone bench.
Vsrc srcp srcn SIN(0 0.1 50e6 0 0 30)

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 405n
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* PAIR
* Window 1 is read in window 2, 75 ns after that readout starts.
meas tran tone_i find out_i at=395n
meas tran tone_q find out_q at=400n
let tone_gain_db = 20 * log10(sqrt(tone_i^2 + tone_q^2) / 0.1)
print tone_i tone_q tone_gain_db
.endc

.end
