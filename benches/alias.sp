gemtap alias: 65.625 MHz against 50 MHz, two tone phases each, reset window plus two

.include benches/harness.inc
.include benches/stimulus/normal.inc

* TONE
* Frequency and phase are set for each run below.
Vsrc srcp srcn SIN(0 0.1 50e6 0 0 0)

.save v(outip) v(outin) v(outqp) v(outqn)

* SOLVER
.options klu

.control
set num_threads=1

* RUNS
* A channel's response to a tone is the root sum of squares of its samples
* at two tone phases 90 degrees apart. Windows 1 and 2 land on integrators A and B.
compose freqs values 50e6 50e6 65.625e6 65.625e6
compose phases values 0 90 0 90
let squares = vector(8) * 0
let run = 0
while run < 4
  let freq = freqs[run]
  let phase = phases[run]
  alter @vsrc[sin] = [ 0 0.1 $&freq 0 0 $&phase ]
  tran 1n 565n
  let out_i = v(outip) - v(outin)
  let out_q = v(outqp) - v(outqn)
  meas tran i1_run$&run find out_i at=395n
  meas tran i2_run$&run find out_i at=555n
  meas tran q1_run$&run find out_q at=400n
  meas tran q2_run$&run find out_q at=560n
  let row = 4 * floor(run / 2)
  let squares[row] = squares[row] + i1_run$&run^2
  let squares[row + 1] = squares[row + 1] + i2_run$&run^2
  let squares[row + 2] = squares[row + 2] + q1_run$&run^2
  let squares[row + 3] = squares[row + 3] + q2_run$&run^2
  let run = run + 1
end

* REJECTION
* Worst of the two channels and the two integrators of each.
let passband = sqrt(squares[0,3])
let alias = sqrt(squares[4,7])
let rejections = 20 * log10(passband / alias)
let rejection_db = vecmin(rejections)
let passband_i = passband[0]
let alias_i = alias[0]
print passband_i alias_i rejection_db
.endc

.end
