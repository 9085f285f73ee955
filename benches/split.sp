gemtap split: part currents of the Gm/splitter core at every tap code, +30 mV and -30 mV DC

* steer is not a cell of this configuration, so the deck brings it in itself.
.include spice/steer.spice

* INTEGRATOR INPUT LEVEL
* The integrators reset their inputs to Vcm (0.55 VDD from the bias divider),
* and in the whole-circuit walk at tt, 1.62 V they stay between 0.88 and
* 0.91 V while they integrate.
.param vinput = {0.55*vdd}

* SUPPLY AND BIAS
* The bias block's copy of the 20 uA reference gives IBN 19.3 to 19.8 uA over
* the corners, and each return 115 to 118 uA at the integrator input level.
* The sources take the tt values.
Vsup vdd 0 {vdd}
Ibn vdd ibn 19.7u
Iretp vdd retp 117.6u
Iretn vdd retn 117.6u

* DC INPUT
* The source floats, because the IP sets the input common mode.
Vsrc srcp srcn DC 30m
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* DEVICE UNDER TEST
Xdut inp inn d4p d2p d1p d4n d2n d1n ibn vdd 0 gm_splitter
Xsteer d4p d2p d1p d4n d2n d1n retp retn ap an bp bn
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b vdd 0 steer

* INTEGRATOR INPUTS
Vap ap 0 {vinput}
Van an 0 {vinput}
Vbp bp 0 {vinput}
Vbn bn 0 {vinput}

* GATE LEVELS
* tap_driver's static levels while integrator A integrates (SEL high), here
* at code 7. The control block sets them for each code.
Vs4a s4a 0 {vdd}
Vc4a c4a 0 0
Vs2a s2a 0 {vdd}
Vc2a c2a 0 0
Vs1a s1a 0 {vdd}
Vc1a c1a 0 0
Vs4b s4b 0 0
Vc4b c4b 0 0
Vs2b s2b 0 0
Vc2b c2b 0 0
Vs1b s1b 0 0
Vc1b c1b 0 0
* return gates, active low, follow TAP2 alone
Vrsa rsa_b 0 0
Vrca rca_b 0 {vdd}
Vrsb rsb_b 0 {vdd}
Vrcb rcb_b 0 {vdd}

.save i(vap) i(van)

.control
set num_threads=1
let supply = @vsup[dc]

* Both polarities in one run, so every level sees the same mismatch draw.
set polarity = pos
foreach input 30m -30m
  alter @vsrc[dc] = $input

  let code = 0
  while code < 8
    * BIT LEVELS
    let bit2 = floor(code/4)
    let bit1 = floor(code/2) - 2*bit2
    let bit0 = code - 2*floor(code/2)
    let straight4 = supply*bit2
    let cross4 = supply*(1 - bit2)
    let straight2 = supply*bit1
    let cross2 = supply*(1 - bit1)
    let straight1 = supply*bit0
    let cross1 = supply*(1 - bit0)

    * PART AND RETURN GATES
    alter vs4a dc = $&straight4
    alter vc4a dc = $&cross4
    alter vs2a dc = $&straight2
    alter vc2a dc = $&cross2
    alter vs1a dc = $&straight1
    alter vc1a dc = $&cross1
    alter vrsa dc = $&cross4
    alter vrca dc = $&straight4

    op
    let split_{$polarity}_$&code = i(vap) - i(van)
    print split_{$polarity}_$&code
    let code = code + 1
  end
  set polarity = neg
end
.endc

.end
