* Needs start, the time at which the reset window begins, and tone, the SIN
* coefficients of the tone's source (@vsrc[sin]).
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)

* SAMPLES
* Window k is read in window k + 1, 75 ns after that readout starts.
let q_delay = 5n
let i_samples = vector(4)
let q_samples = vector(4)
let k = 1
while k le 4
  let at_i = start + 235n + 160n * k
  let at_q = at_i + q_delay
  meas tran i_sample_$&k find out_i at=$&at_i
  meas tran q_sample_$&k find out_q at=$&at_q
  let i_samples[k - 1] = i_sample_$&k
  let q_samples[k - 1] = q_sample_$&k
  let k = k + 1
end

* PAIR
let i_mean = mean(i_samples)
let q_mean = mean(q_samples)
let magnitude = sqrt(i_mean^2 + q_mean^2)
let spread = sqrt((i_samples - i_mean)^2 + (q_samples - q_mean)^2)
let pair_spread_pct = 100 * vecmax(spread) / magnitude
let gain_db = 20 * log10(magnitude / 0.1)

* POWER
* Four whole windows after the reset window. IBIAS is drawn from VDD.
let power_from = start + 160n
let power_to = start + 800n
meas tran supply avg v(vdd) from=$&power_from to=$&power_to
meas tran core_current avg i(vdd) from=$&power_from to=$&power_to
meas tran driver_current avg i(vddd) from=$&power_from to=$&power_to
let power_mw = -1000 * supply * (core_current + driver_current)

* SIDEBAND TIMING
* The tone's phase where the I windows start, from which
* scripts/tone_sideband.py finds the angle that the pair must have.
let tone_hz = tone[2]
let window_phase_deg = tone[5] + 360 * tone_hz * (start - tone[3])

print i_mean q_mean
print tone_hz window_phase_deg q_delay
print gain_db pair_spread_pct power_mw
