gemtap noise: front end into the real integrator, then reset and readout, an estimate from .noise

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
* One tap state held for each .noise. The Q channel stays in code 7 into its A.
Vtap2 tap2 0 {vdd}
Vtap1 tap1 0 {vdd}
Vtap0 tap0 0 {vdd}
Vsel sel 0 {vdd}
Vrd rd 0 {vdd}
Vrst rst 0 0
Vclk clk 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* CIRCUIT
Xbias ibias vcm retip retin retqp retqn gmi gmq intia intib intqa intqb vdd 0 bias
Xi inp inn tap2 tap1 tap0 sel rd rst clk outip outin vcm retip retin gmi intia intib vdd vddd 0 channel_held
Xq inp inn high high high high low low clk outqp outqn vcm retqp retqn gmq intqa intqb vdd vddd 0 channel_held
Cloadip outip 0 1p
Cloadin outin 0 1p
Cloadqp outqp 0 1p
Cloadqn outqn 0 1p

.control
set num_threads=1
set filetype=ascii
op
let supply = v(vdd)
set high = "$&supply"

* SOURCE AT 290 K
* The offset goes in dtemp because ngspice 45 gives a resistor with its own
* temp the noise of the circuit temperature plus that temp.
let source_offset = 16.85 - $temp
set source_dtemp = "$&source_offset"
alter @rsrcp[dtemp] = $source_dtemp
alter @rsrcn[dtemp] = $source_dtemp

* GM AND CS
* The current into integrator A per volt of EMF, and Cs from the admittance
* it sees at 5 MHz, where the held resistor and the OTA's finite gain are far
* off. They scale the sample noise to volts for the reset and readout terms.
ac dec 20 10k 10g
let input_current = i(v.xi.vsense_ap) - i(v.xi.vsense_an)
let output_voltage = v(xi.aoutp) - v(xi.aoutn)
let gm_mag = mag(input_current)
let capacitance = abs(imag(input_current / output_voltage)) / (2 * pi * frequency)
meas ac cs_farad find capacitance at=5e6
print cs_farad
wrdata gm_spectrum.txt gm_mag

* INTEGRATION
* Codes 7, 4 and 5 into integrator A. Each source's output changes with the
* code as its steering does (tap level in the Gm, part sign less tap level
* in a unit, carrier sign at the integrator inputs), which is how
* scripts/noise_weight.py tells them apart before it weights them by the FIR.
noise v(xi.aoutp,xi.aoutn) vsrc dec 20 10k 10g 1
setplot previous
write noise_code7.raw

alter @vtap1[dc] = 0
alter @vtap0[dc] = 0
noise v(xi.aoutp,xi.aoutn) vsrc dec 20 10k 10g 1
setplot previous
write noise_code4.raw

alter @vtap0[dc] = $high
noise v(xi.aoutp,xi.aoutn) vsrc dec 20 10k 10g 1
setplot previous
write noise_code5.raw

* RESET
* Integrator A idle and reset. The noise across each Cs is what the reset
* gate leaves on it.
alter @vsel[dc] = 0
alter @vrd[dc] = 0
alter @vrst[dc] = $high
noise v(xi.ap,xi.aoutn) vsrc dec 20 10k 10g
let reset_p_v2 = onoise_total^2
print reset_p_v2
noise v(xi.an,xi.aoutp) vsrc dec 20 10k 10g
let reset_n_v2 = onoise_total^2
print reset_n_v2

* READOUT
* Integrator A read onto Ch and the pin load. The pins hold what is left
* when the readout gate opens.
alter @vrd[dc] = $high
alter @vrst[dc] = 0
noise v(outip,outin) vsrc dec 20 10k 10g
let readout_v2 = onoise_total^2
print readout_v2
.endc

.end
