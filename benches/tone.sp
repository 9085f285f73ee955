gemtap tone: 100 mV 50 MHz tone, reset window plus five

.include benches/harness.inc
.include benches/sequencer.inc

* CLOCK, RESET AND MODE
Vclk clk_drive 0 PULSE({vdd} 0 5n 100p 100p 4.9n 10n)
Vrst_n rst_n 0 PWL(0 0 1n 0 1.1n {vdd})
Vtm1 tm1 0 0
Vtm0 tm0 0 0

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
