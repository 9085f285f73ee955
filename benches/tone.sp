gemtap tone: 100 mV 50 MHz tone, 600 ns power-up wait, reset window plus five

.include benches/harness.inc
.include benches/sequencer.inc

* CLOCK, RESET AND MODE
* The run starts from discharged capacitors (uic), because with retime and
* the sequencer the operating point fails gmin and source stepping, and
* ngspice's transient search for it stalled with d_cosim. RST_N is held low
* for the 600 ns power-up wait, so the reset window starts at 600 ns.
Vclk clk_drive 0 PULSE({vdd} 0 5n 100p 100p 4.9n 10n)
Vrst_n rst_n 0 PWL(0 0 601n 0 601.1n {vdd})
Vtm1 tm1 0 0
Vtm0 tm0 0 0

* TONE
Vsrc srcp srcn SIN(0 0.1 50e6 0 0 30)

.save v(outip) v(outin) v(outqp) v(outqn) i(vdd) i(vddd) v(vdd)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 1490n uic
let start = 600n
let tone = @vsrc[sin]
.include tone_figures.inc
.endc

.end
