known-answer check of the loop-gain probe used in benches/loops.sp

* A transconductor of 1 mS closes a loop on one node with 10 kohm || 100 kohm and
* 1.5 pF, so the return ratio is 1 mS times that impedance. Cfeed spans the probe
* and is shorted in the closed loop, so it must not change the answer.
Gforward reg 0 gate 0 1m
Rdriver reg 0 10k
Cdriver reg 0 1p
Cload gate 0 0.5p
Rload gate 0 100k
Cfeed reg gate 0.05p

* PROBE
vprobe gate reg DC 0 AC 0
iprobe 0 gate DC 0 AC 0

.control
set num_threads=1
op
alter @vprobe[acmag] = 1
ac dec 10 1e3 1e9
let tv = -v(reg)/v(gate)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1e3 1e9
let ti = i(vprobe)/(1 - i(vprobe))
let tvi = {$voltage_plot}.tv
let t = (tvi*ti - 1)/(tvi + ti + 2)

* expected value
let expected = 1e-3/(1.1e-4 + j(2*pi*frequency*1.5e-12))
let magnitude_error = 100*abs(mag(t)/mag(expected) - 1)
let phase_error = abs(180/pi*(cph(t) - cph(expected)))
meas ac dc_error find magnitude_error at=1e3
meas ac hf_error find magnitude_error at=100e6
meas ac hf_phase find phase_error at=100e6
echo "loop_probe_dc_error_pct = $&dc_error"
echo "loop_probe_100m_error_pct = $&hf_error"
echo "loop_probe_100m_phase_error_deg = $&hf_phase"
.endc
.end
