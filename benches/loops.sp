gemtap loops: regulated-cascode loops, integrator OTA and CMFB loops

.include benches/cmfb_op_helper.inc

* SUPPLY AND BIAS
* Two bias blocks, one for the integrator taken apart below and one for the
* whole circuit with its regulated loops broken.
Vsup vdd 0 {vdd}
Ibias vdd ibias 20u
xbias ibias vcm retip retin retqp retqn gmi gmq intia intib intqa intqb vdd 0 bias
Ibiasgm vdd gm_ibias 20u
xbiasgm gm_ibias gm_vcm gm_retip gm_retin gm_retqp gm_retqn gm_gmi gm_gmq gm_intia gm_intib gm_intqa gm_intqb vdd 0 bias

* OTA OUTPUT BROKEN BY THE PROBES
* Middlebrook double injection at each output. Node a is the OTA side and
* node b the load side. A differential drive gives the differential loop,
* an equal drive the common-mode loop.
Xota inp inn ap an cmc intia vdd 0 integrator_ota
Vprp bp ap dc 0 ac 0
Vprn bn an dc 0 ac 0
Iprp 0 ap dc 0 ac 0
Iprn 0 an dc 0 ac 0

* CMFB, FEEDBACK AND READOUT
* The CMFB is frozen in PH2, with the refresh capacitors across the sense
* capacitors.
Xcmfb bp bn cmc vcm intia ph1 ph1_b ph2 ph2_b vdd 0 integrator_cmfb
Xfb inp inn bp bn rst rst_b 0 integrator_feedback
Xrd bp bn vcm vcm rda rda_b rdb rdb_b pinp pinn vdd 0 readout
Vph1 ph1 0 0
Vph1b ph1_b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2_b 0 0
Vrst rst 0 0
Vrstb rst_b 0 {vdd}
Vrda rda 0 0
Vrdab rda_b 0 {vdd}
Vrdb rdb 0 0
Vrdbb rdb_b 0 {vdd}

* LOADS
Cpinp pinp 0 1p
Cpinn pinn 0 1p
* Estimated load of the steering switch drains at each integrator input.
Cinp inp 0 0.5p
Cinn inn 0 0.5p

* OPERATING POINT
* The integrator inputs and the CMFB control node have no DC path. A 1 Gohm
* bench resistor across each Cs, and a servo through 1 Gohm that sets the
* control node where the switched-capacitor CMFB holds it at DC, define the
* operating point. Both fade out below 1 kHz.
Rdcp bn inp 1G
Rdcn bp inn 1G
Xhelp cmc intia bp bn vcm cmfb_op_helper

* REGULATED LOOPS
* Both channels as in gemtap, each with the copy of gm_splitter that
* scripts/loops_probed.py cuts open, so a probe sits between the regulator
* output (the regulator and load drains) and the units' gates. Code 7 steers
* every part into integrator A, and RD with RST holds both integrators in
* reset, so every Gm works into a closed integrator.
* The two channels share the IF input, and each loop sees the other channel
* there: with the Q channel left out, the I channel's loop gain at 50 MHz
* read 11.9 against 9.5 (tt), so both stay in.
*
* GATE LEVELS
* The switch gates sit at the static levels that tap_driver gives in this
* state (TAP = 111, SEL, RD and RST high, CLK high), as DC sources at the
* rails, as the OTA part above has them. With the two drivers in place the
* same deck read the same OTA and CMFB margins and a regulated-loop margin
* 0.009 degrees away (tt), and cost 3.7 times the CPU, since the drivers
* hold two thirds of the transistors and each .ac point loads them all.
.subckt channel_probed INP INN OUTP OUTN VCM RETP RETN IBGM IBA IBB
+ REGP GATEP REGN GATEN VDD VSS
Xgm INP INN d4p d2p d1p d4n d2n d1n IBGM VDD VSS GATEP GATEN REGP REGN gm_splitter_probed
Xsteer d4p d2p d1p d4n d2n d1n RETP RETN ap an bp bn
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b VDD VSS steer
Xinta ap an aoutp aoutn rsta rsta_b ph1 ph1_b ph2 ph2_b VCM IBA VDD VSS integrator
Xintb bp bn boutp boutn rstb rstb_b ph1 ph1_b ph2 ph2_b VCM IBB VDD VSS integrator
Xread aoutp aoutn boutp boutn rda rda_b rdb rdb_b OUTP OUTN VDD VSS readout
Xhelpa xinta.cmc xinta.vref aoutp aoutn VCM cmfb_op_helper
Xhelpb xintb.cmc xintb.vref boutp boutn VCM cmfb_op_helper
* parts 4, 2 and 1 straight into integrator A, every other part switch off
Vs4a s4a VSS {vdd}
Vs2a s2a VSS {vdd}
Vs1a s1a VSS {vdd}
Vc4a c4a VSS 0
Vc2a c2a VSS 0
Vc1a c1a VSS 0
Vs4b s4b VSS 0
Vs2b s2b VSS 0
Vs1b s1b VSS 0
Vc4b c4b VSS 0
Vc2b c2b VSS 0
Vc1b c1b VSS 0
* return switches, active low: the straight return into integrator A on, the other three off
Vrsa rsa_b VSS 0
Vrca rca_b VSS {vdd}
Vrsb rsb_b VSS {vdd}
Vrcb rcb_b VSS {vdd}
* readout of A off and of B on, both integrators in reset
Vrda rda VSS 0
Vrdab rda_b VSS {vdd}
Vrdb rdb VSS {vdd}
Vrdbb rdb_b VSS 0
Vrsta rsta VSS {vdd}
Vrstab rsta_b VSS 0
Vrstb rstb VSS {vdd}
Vrstbb rstb_b VSS 0
* CMFB in PH1, as CLK high leaves it
Vph1 ph1 VSS {vdd}
Vph1b ph1_b VSS 0
Vph2 ph2 VSS 0
Vph2b ph2_b VSS {vdd}
.ends channel_probed

* The helpers give each CMFB control node its operating point, as in the
* whole-circuit harness.
Vsrc srcp srcn DC 0
Rsrcp srcp ifp 50
Rsrcn srcn ifn 50
Xi ifp ifn outip outin gm_vcm gm_retip gm_retin gm_gmi gm_intia gm_intib
+ regip gateip regin gatein vdd 0 channel_probed
Xq ifp ifn outqp outqn gm_vcm gm_retqp gm_retqn gm_gmq gm_intqa gm_intqb
+ regqp gateqp regqn gateqn vdd 0 channel_probed
Cloadip outip 0 1p
Cloadin outin 0 1p
Cloadqp outqp 0 1p
Cloadqn outqn 0 1p

vprobeip gateip regip DC 0 AC 0
iprobeip 0 gateip DC 0 AC 0
vprobein gatein regin DC 0 AC 0
iprobein 0 gatein DC 0 AC 0
vprobeqp gateqp regqp DC 0 AC 0
iprobeqp 0 gateqp DC 0 AC 0
vprobeqn gateqn regqn DC 0 AC 0
iprobeqn 0 gateqn DC 0 AC 0

* SOLVER
.options klu

.control
set num_threads=1

* OTA AND CMFB LOOPS
op
let vs = v(vdd)
set vsup = "$&vs"
set ota_worst = 1000
set cmfb_worst = 1000

foreach state 1 2 3
  alter vrst dc = 0
  alter vrstb dc = $vsup
  alter vrda dc = 0
  alter vrdab dc = $vsup
  if $state = 1
    set name = readout
    alter vrda dc = $vsup
    alter vrdab dc = 0
  end
  if $state = 2
    set name = integration
  end
  if $state = 3
    set name = reset
    alter vrst dc = $vsup
    alter vrstb dc = 0
  end

  foreach mode 180 0
    alter @iprp[acmag] = 0
    alter @iprn[acmag] = 0
    alter @vprp[acmag] = 1
    alter @vprn[acmag] = 1
    alter @vprn[acphase] = $mode
    ac dec 40 1e4 1e10
    set vplot = $curplot
    if $mode eq 180
      let tv = -(v(ap) - v(an))/(v(bp) - v(bn))
    else
      let tv = -(v(ap) + v(an))/(v(bp) + v(bn))
    end

    alter @vprp[acmag] = 0
    alter @vprn[acmag] = 0
    alter @iprp[acmag] = 1
    alter @iprn[acmag] = 1
    alter @iprn[acphase] = $mode
    ac dec 40 1e4 1e10
    let ibp = -i(vprp)
    let ibn = -i(vprn)
    if $mode eq 180
      let ti = (2 - ibp + ibn)/(ibp - ibn)
    else
      let ti = (2 - ibp - ibn)/(ibp + ibn)
    end

    * Tv is the voltage and Ti the current injection ratio.
    let tv = {$vplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
.include loop_margin.inc
    let pm = margin
    let fmhz = crossing/1e6
    if $mode eq 180
      echo "ota_pm_{$name}_deg = $&pm"
      echo "ota_ugf_{$name}_mhz = $&fmhz"
      if pm lt $ota_worst
        set ota_worst = "$&pm"
      end
    else
      echo "cmfb_pm_{$name}_deg = $&pm"
      echo "cmfb_ugf_{$name}_mhz = $&fmhz"
      if pm lt $cmfb_worst
        set cmfb_worst = "$&pm"
      end
    end
  end
end

* REGULATED LOOPS
* Middlebrook's general feedback theorem: tv from the voltage injection and ti
* from the current injection give the loop gain t, positive at DC.
set pm_worst = 1000
set gain_worst = 1000
foreach side ip in qp qn
  alter @vprobe{$side}[acmag] = 1
  ac dec 20 1e5 1e10
  let tv = -v(reg{$side})/v(gate{$side})
  set voltage_plot = $curplot
  alter @vprobe{$side}[acmag] = 0

  alter @iprobe{$side}[acmag] = 1
  ac dec 20 1e5 1e10
  alter @iprobe{$side}[acmag] = 0
  let ti = i(vprobe{$side})/(1 - i(vprobe{$side}))
  let tvi = {$voltage_plot}.tv
  let t = (tvi*ti - 1)/(tvi + ti + 2)

  let loop = t
.include loop_margin.inc
  let pm = margin
  let tmag = mag(t)
  let gain_50m = 0
  meas ac gain_50m find tmag at=50e6
  echo "gm_pm_{$side}_deg = $&pm"
  echo "gm_loop_gain_{$side}_50m = $&gain_50m"
  if pm lt $pm_worst
    set pm_worst = "$&pm"
  end
  if gain_50m lt $gain_worst
    set gain_worst = "$&gain_50m"
  end
end
echo "gm_pm_deg = $pm_worst"
echo "gm_loop_gain_50m = $gain_worst"

echo "ota_pm_deg = $ota_worst"
echo "cmfb_pm_deg = $cmfb_worst"
.endc
.end
