known-answer and no-crossing cases of the phase-margin lines in benches/loop_margin.inc

* The loops are written as vectors on the frequency grid of a dummy AC run.
Vdummy a 0 DC 0 AC 1
Rdummy a 0 1k

.control
set num_threads=1
ac dec 40 1e4 1e10

* TWO-POLE LOOP
* DC gain 100, poles at 1 MHz and 100 MHz.
let loop = 100/((1 + j(frequency/1e6))*(1 + j(frequency/1e8)))
.include ../../benches/loop_margin.inc
let crossing_mhz = crossing/1e6
echo "two_pole_margin_deg = $&margin"
echo "two_pole_crossing_mhz = $&crossing_mhz"

* NO CROSSING
* DC gain 0.5, so the gain never reaches 1.
let loop = 0.5/(1 + j(frequency/1e6))
.include ../../benches/loop_margin.inc
echo "low_gain_margin_deg = $&margin"

* The gain stays above 1 across the sweep.
let loop = 1e7/(1 + j(frequency/1e4))
.include ../../benches/loop_margin.inc
echo "high_gain_margin_deg = $&margin"

* A rise through unity gain is not a fall.
let loop = 0.1*(1 + j(frequency/1e6))
.include ../../benches/loop_margin.inc
echo "rising_margin_deg = $&margin"
.endc
.end
