gemtap tone from power-up: 1 us supply ramp, both integrators in reset until 1.6 us, then reset window plus five

.include benches/harness_direct_circuit.inc
.include benches/stimulus/normal_powerup.inc

* CONTROLS
* The control sources follow the supply ramp, which the sequencer's bridges
* can't, so they drive tap_driver without retime.

* SUPPLY RAMP
* Every supply starts at zero, so every capacitor starts discharged, and no
* operating-point helper is placed. The control inputs follow the ramp.
VDD vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias pwl(0 0 1u 20u)

* TONE
* 80 whole periods before the reset window, so the phase there is that of the
* tone bench.
Vsrc srcp srcn SIN(0 0.1 50e6 0 0 30)

.save v(outip) v(outin) v(outqp) v(outqn) i(vdd) i(vddd) v(vdd)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 2490n
let start = 1600n
let tone = @vsrc[sin]
.include tone_figures.inc
.endc

.end
