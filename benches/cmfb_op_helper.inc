* CMFB OPERATING POINT HELPER
* The switched-capacitor CMFB has no DC path, so ngspice's operating point
* leaves an integrator's output common mode at a rail. The helper copies what
* the CMFB settles to (control node at the integrator's replica reference plus
* the output common-mode error) and feeds the control node through 1 Gohm,
* noiseless. In a transient it carries picoamperes against the refresh's
* microamperes, and above 10 kHz it is far below the loops that the benches
* measure.
.subckt cmfb_op_helper CMC VREF OUTP OUTN VCM
Bcopy copy 0 V = V(VREF) + 0.5*(V(OUTP) + V(OUTN)) - V(VCM)
Rfeed copy CMC 1G noisy=0
.ends cmfb_op_helper
