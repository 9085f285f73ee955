gemtap tone: 100 mV 50 MHz tone, reset window plus five

.include benches/harness.inc
.include benches/stimulus/normal.inc

* TONE
Vsrc srcp srcn SIN(0 0.1 50e6 0 0 30)

.save v(outip) v(outin) v(outqp) v(outqn) i(vdd) i(vddd) v(vdd)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 890n
let start = 0
let tone = @vsrc[sin]
.include tone_figures.inc
.endc

.end
