gemtap tone with the source common mode 5 mV above the Gm source node, reset window plus five

.include benches/harness.inc
.include benches/sequencer.inc

* CLOCK, RESET AND MODE
Vclk clk_drive 0 PULSE({vdd} 0 5n 100p 100p 4.9n 10n)
Vrst_n rst_n 0 PWL(0 0 1n 0 1.1n {vdd})
Vtm1 tm1 0 0
Vtm0 tm0 0 0

* TONE AND COMMON MODE
* Each half of the tone sits on one side of the source's centre. Rcm keeps the
* centre floating for the operating point that finds Vs, and is then made
* 1 mohm, so the common-mode source drives the centre.
Vtonep srcp centre SIN(0 0.05 50e6 0 0 30)
Vtonen centre srcn SIN(0 0.05 50e6 0 0 30)
Vcm cm_drive 0 DC 0
Rcm cm_drive centre 1T

.save v(outip) v(outin) v(outqp) v(outqn) i(vdd) i(vddd) v(vdd) i(vcm)
.save v(inp) v(inn)

* SOLVER
.options klu

.control
set num_threads=1

* SOURCE NODE VOLTAGE
* The floating source carries no DC current, so the pins sit at the mean of
* the four source nodes behind the input resistors. The pins are read because
* the extracted core has no hierarchical names inside.
op
let vs = (v(inp) + v(inn))/2
let centre = vs + 5m
alter vcm dc = $&centre
alter rcm = 1m
echo "vs_v = $&vs"
echo "source_cm_v = $&centre"

tran 1n 890n
let start = 0
let tone = @vtonep[sin]
.include tone_figures.inc
meas tran cm_current avg i(vcm) from=160n to=800n
let cm_current_ua = -1e6 * cm_current
echo "cm_current_ua = $&cm_current_ua"
.endc

.end
