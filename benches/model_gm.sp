gemtap model, Gm block: both channels on the 100 ohm source, every tap code 7 into integrator A

.include spice/channel.spice
.include benches/cmfb_op_helper.inc
.include benches/channel_held.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdd ibias 20u

* SOURCE
Vsrc srcp srcn DC 0 AC 1
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* STATIC CONTROLS
* Both channels steer every part straight into integrator A, as code 7 does.
Vhigh high 0 {vdd}
Vlow low 0 0

* CIRCUIT
Xbias ibias vcm retip retin retqp retqn gmi gmq intia intib intqa intqb vdd 0 bias
Xi inp inn high high high high high low high outip outin vcm retip retin gmi intia intib vdd vddd 0 channel_held
Xq inp inn high high high high high low high outqp outqn vcm retqp retqn gmq intqa intqb vdd vddd 0 channel_held
Cloadip outip 0 1p
Cloadin outin 0 1p
Cloadqp outqp 0 1p
Cloadqn outqn 0 1p

* SOLVER
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* A transient of 3 us in 1 ns steps from the start, with no Newton, gmin or
* source stepping first. At 1.62 V and -40 C some seeds fail the stepping,
* and ngspice's default fallback then lands in a state with the regulated
* loop off (half the Gm and a phase lead).
optran 0 0 0 1n 3u 0

* GM AND PART CURRENTS
* Currents per volt of EMF, positive into the integrator input and out of
* the Gm, read over the band that the model's records cover.
ac lin 81 30meg 70meg
let gm_i = i(v.xi.vsense_ap) - i(v.xi.vsense_an)
let gm_q = i(v.xq.vsense_ap) - i(v.xq.vsense_an)
let part4_i = i(v.xi.vpart_4p) - i(v.xi.vpart_4n)
let part2_i = i(v.xi.vpart_2p) - i(v.xi.vpart_2n)
let part1_i = i(v.xi.vpart_1p) - i(v.xi.vpart_1n)
let part4_q = i(v.xq.vpart_4p) - i(v.xq.vpart_4n)
let part2_q = i(v.xq.vpart_2p) - i(v.xq.vpart_2n)
let part1_q = i(v.xq.vpart_1p) - i(v.xq.vpart_1n)
let gm_i_re = real(gm_i)
let gm_i_im = imag(gm_i)
let gm_q_re = real(gm_q)
let gm_q_im = imag(gm_q)
let w4_i = real(part4_i / (part4_i + part2_i + part1_i))
let w2_i = real(part2_i / (part4_i + part2_i + part1_i))
let w1_i = real(part1_i / (part4_i + part2_i + part1_i))
let w4_q = real(part4_q / (part4_q + part2_q + part1_q))
let w2_q = real(part2_q / (part4_q + part2_q + part1_q))
let w1_q = real(part1_q / (part4_q + part2_q + part1_q))
wrdata model_gm.txt gm_i_re gm_i_im gm_q_re gm_q_im w4_i w2_i w1_i w4_q w2_q w1_q
.endc

.end
