gemtap startup: integrator output common mode after a 1 us supply ramp, against Vcm

* SUPPLY RAMP
* The operating point at t = 0 has every supply at zero, so every capacitor,
* the CMFB sense and refresh capacitors included, starts discharged.
Vsup vdd 0 pwl(0 0 1u {vdd})
Iibias vdd ibias pwl(0 0 1u 20u)

* BIAS AND DRIVER
Xbias ibias vcm retip retin retqp retqn gmi gmq intia intib intqa intqb vdd 0 bias
Xdrv tap2 tap1 tap0 sel rd rst clk
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b
+ rda rda_b rdb rdb_b rsta rsta_b rstb rstb_b ph1 ph1_b ph2 ph2_b vdd 0 tap_driver

* INTEGRATOR UNDER TEST
* Integrator A is held in reset, as in the reset window after power-up.
Xint inp inn outp outn rsta rsta_b ph1 ph1_b ph2 ph2_b vcm intia vdd 0 integrator
* Estimated load of the steering switch drains at each integrator input.
Cinp inp 0 0.5p
Cinn inn 0 0.5p

* CONTROL INPUTS
* Logic levels follow the ramping supply. Every input sees 50 ohm and 100 ps edges.
Vclkunit clkunit 0 pulse(0 1 0 100p 100p 4.9n 10n)
Bclk clk_src 0 v = v(vdd)*v(clkunit)
Rclk clk_src clk 50
Erst rst_src 0 vdd 0 1
Rrst rst_src rst 50
Vlow low_src 0 0
Rsel low_src sel 50
Rrd low_src rd 50
Rtap2 low_src tap2 50
Rtap1 low_src tap1 50
Rtap0 low_src tap0 50

.save v(outp) v(outn) v(vcm) v(vdd)

* SOLVER
.options klu

.control
set num_threads=1
* A 1 ns step limit: against a 0.1 ns reference, the final common mode moved
* 0.1 mV at tt and 1.5 mV at ff_cold, where a 0.2 ns limit moved it 4 mV.
tran 1n 3.2u

* SETTLING OF THE OUTPUT COMMON MODE
* A point is out while the common mode is more than 10 mV from its final value
* (the mean over the last 200 ns, 20 CMFB clock periods) or more than 20 mV
* from the bias block's Vcm. An output that never settles is out at the last
* point, which gives 2200 ns.
let cm = 0.5*(v(outp) + v(outn))
meas tran cm_final avg cm from=3u to=3.2u
meas tran vcm_final avg v(vcm) from=3u to=3.2u
let out = (abs(cm - cm_final) gt 10m) or (abs(cm - v(vcm)) gt 20m)
let last_out = vecmax(time*out)
let settle = (last_out - 1u)*1e9
if settle lt 0
  let settle = 0
end
meas tran cm_ripple pp cm from=3u to=3.2u
let ripple_mv = 1e3*cm_ripple
let vcm_error_mv = 1e3*(cm_final - vcm_final)
echo "cm_final_v = $&cm_final"
echo "vcm_v = $&vcm_final"
echo "cm_vcm_error_mv = $&vcm_error_mv"
echo "cm_ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle"
quit
.endc
.end
