gemtap modes: walk, every tap +7/8 and normal mode from the sequencer under 30 mV DC, 600 ns power-up wait, reset window plus ten

.include benches/harness.inc
.include benches/sequencer.inc

* CLOCK, RESET AND MODE
* The run starts from discharged capacitors (uic), because with retime and
* the sequencer the operating point fails gmin and source stepping, and
* ngspice's transient search for it stalled with d_cosim. RST_N is held low
* for the 600 ns power-up wait, so the reset window starts at 600 ns.
* TM is sampled 5 ns before each window boundary, so each change here, in the
* middle of a window, takes effect at the next window:
*   TM = 10 (walk)       windows 1 to 8, codes 0 to 7
*   TM = 01 (every +7/8) window 9
*   TM = 11 (normal)     window 10
Vclk clk_drive 0 PULSE({vdd} 0 5n 100p 100p 4.9n 10n)
Vrst_n rst_n 0 PWL(0 0 601n 0 601.1n {vdd})
Vtm1 tm1 0 PWL(0 {vdd} 1960n {vdd} 1960.1n 0 2120n 0 2120.1n {vdd})
Vtm0 tm0 0 PWL(0 0 1960n 0 1960.1n {vdd})

* DC INPUT
Vsrc srcp srcn DC 30m

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1
tran 1n 2445n uic
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* READOUTS
* Window w is read 75 ns into window w + 1, 600 ns later than in a run whose
* reset window starts at 0.
let walk_i = vector(8)
let walk_q = vector(8)
let window = 1
while window <= 10
  let at_i = 835n + 160n * window
  let at_q = at_i + 5n
  meas tran sample_i_$&window find out_i at=$&at_i
  meas tran sample_q_$&window find out_q at=$&at_q
  if window <= 8
    let walk_i[window - 1] = sample_i_$&window
    let walk_q[window - 1] = sample_q_$&window
  end
  let window = window + 1
end

* WALK ORDER
* Each code's level must rise above the one before, by at least half of the
* mean step, in both channels.
let step_i = (walk_i[7] - walk_i[0]) / 7
let step_q = (walk_q[7] - walk_q[0]) / 7
let least = 1e9
let code = 1
while code < 8
  let rise_i = (walk_i[code] - walk_i[code - 1]) / abs(step_i)
  let rise_q = (walk_q[code] - walk_q[code - 1]) / abs(step_q)
  let least = min(least, min(rise_i, rise_q))
  let code = code + 1
end
let walk_least_step_pct = 100 * least

* PLUS AND NORMAL
* Against full scale, half the span of the walk.
let full_i = (walk_i[7] - walk_i[0]) / 2
let full_q = (walk_q[7] - walk_q[0]) / 2
let plus_error_pct = 100 * max(abs(sample_i_9 - walk_i[7]) / full_i, abs(sample_q_9 - walk_q[7]) / full_q)
let normal_dc_pct = 100 * max(abs(sample_i_10) / full_i, abs(sample_q_10) / full_q)
print full_i full_q
print walk_least_step_pct plus_error_pct normal_dc_pct
.endc

.end
