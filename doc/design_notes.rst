Design notes
============

Each entry is a failure met while building the first whole circuit, with its
cause and the fix that is in the netlist now. Figures are from schematic
ngspice runs at the corner named.

gm_splitter and bias
--------------------

Source node above its budget at ss_cold
   A low-Vt common-source regulator at about 200 uA needs 0.58 to 0.66 V of
   gate-source voltage at ss_cold for any practical width, because the low-Vt
   threshold there is about 0.60 V. The plan asks for Vs of 0.5 V or less.
   We accept Vs = 0.58 V (0.575 V was the best seen, with a wider regulator
   that cost loop gain at ss_hot) and keep the headroom elsewhere. The units'
   V_DS is still 0.21 V at ss_cold.

Standard-Vt units starve the regulator load
   With nfet_01v8 units the common gate sat at 1.5 V at ss_cold and left the
   PMOS load 0.1 V, in triode. The units are low-Vt, which brings the gate to
   1.32 V and the load to 0.30 V.

Regulator loop gain limited by its own output resistance
   At l = 0.15 um the loop gain was 8.5 at DC and 7.6 at 50 MHz. The regulator
   is now l = 0.45 um (l = 0.5 um falls in a model bin with a negative Eta0).

PMOS bias devices out of headroom at ss_cold
   pfet_01v8 needs 1.23 V of gate drive at 20 uA at ss_cold, which leaves no
   room for degenerated sources. Every bias PMOS is pfet_01v8_lvt with its
   well tied to its own source.

IBN diode too high
   A standard-Vt diode put IBN at 1.09 V and left its PMOS feed 0.09 V. The
   diode and the sinks are low-Vt, so IBN sits at 0.90 V.

Regulator load current drifting over corners
   At l = 0.5 um the load current moved from 167 to 263 uA through
   channel-length modulation. The load and its diode are l = 1 um.

Compensation capacitor not critical
   The units' own gate capacitance (about 0.42 pF a side) is the dominant
   pole of the regulated loop. The MIM capacitor from the common gate to Vs
   adds about 9 degrees at the quiescent point (72 against 64 at ff_cold),
   so without it the margin still clears 45 degrees. No run has measured the
   margin at the signal peak.
   The planted fault that removes it is therefore not caught by the 45
   degree row, which is recorded as an open item.

Partition noise of the splitter units
   Each unit's channel noise cancels only at codes 0 and 7. At code 4 the
   units make nearly all of a side's output noise, and over the Hann window
   the Gm-side noise is about three times what the tap-weighted code-7 noise
   alone suggests. The noise bench therefore weights every source by its own
   steering (tap level in the Gm, part sign less tap level in a unit, carrier
   sign at the integrator inputs) instead of by the taps alone.

integrator and readout
----------------------

Plain folded cascode too slow to read out
   At about 600 uA a plain folded cascode slews only half its tail current a
   side, and readout settling at ss_hot was 0.3 to 1.1 % at 40 ns. The OTA is
   now a recycling folded cascode: each input side is split in two, and one
   half drives a 1:3 PMOS mirror into the opposite fold node, which gives
   about twice the gm and 1.5 times the slew at the same current.

Recycling mirror ratio off at ss_cold
   The short-channel mirror diode sat at a higher drain voltage than its
   outputs, so the ratio was off by half and the output common mode moved by
   -73 mV. Each diode now sits behind a copy of the output cascode.

Phase margin lost to the mirror pole
   After the change the margin was 33 degrees in integration and reset, where
   Ch is disconnected. A 3.2 pF capacitor across the outputs sets it, and the
   CMFB loop does not see it.

Readout gate too resistive
   360 ohm at ss_cold added about 3 ns to the settling time constant. The
   readout gates are three times wider.

Refresh capacitors kick the held sample
   100 fF refresh capacitors pulled the sample by 1.4 mV every PH2, because
   the kick scales with the refresh capacitance over the load. They are 20 fF.

CMFB switch charge injection
   With unequal switches the output common mode sat 33 mV low under the real
   driver. NMOS and PMOS switches now have equal gate areas.

Sinks in triode and PMOS cascode saturation
   The sinks had 85 mV across them, so the cascode bias diode was lengthened.
   The PMOS cascode's saturation voltage capped the output at 1.1 V at ss_hot,
   so it was widened from 60 to 150 um.

Dead state of the recycling OTA
   The recycling mirrors carry no current while the input pair is off. With
   the reset gates closed, both outputs and inputs can rest at ground with no
   current anywhere, and ngspice's operating point found that state. A fixed
   20 uA keeper into each fold node removes it, and the sinks grew from 17 to
   19 units to carry it.

Loop bench operating point
   A 1 Tohm bias resistor lost against junction leakage in the loop bench, so
   the bench's operating-point resistors are 1 Gohm.

tap_driver and steer
--------------------

Part drain collapsed at a tap change
   Unbalanced late copies of the tap bits left one direction of a change
   with a single stage of overlap, which measured negative, and the part
   drain dropped 158 mV at tt. Each steering gate now turns on from stages 1
   and 2 of a six-stage chain and off from stages 5 and 6, so a part always
   has a path (make before break).

Overlap lost at the window edge
   SEL fans out to ten inputs, and its slow second stage ate the overlap
   (-21 ps at tt). The first two SEL stages are inv_4.

Return gates too slow
   An a22oi_1 could not drive about 110 fF of PMOS gate, which reached only
   1.26 V after 1.3 ns. The return gates are o22a_2.

Readout PMOS still on after reset started
   RDA_B was buffered from RDA, and the real readout PMOS gate is about 0.8 pF.
   The complements are buffered from the logic output with inv_4, and each
   reset gate waits for its own readout PMOS gate to pass mid-rail.

Model bin trap in a delay cell
   dlygate4sd3_1 aborted the run at ss_cold with a fatal BSIM4 error, because
   its L = 0.5 um high-Vt PMOS falls in a bin with negative Dsub and Pclm at
   ss and -40 C. The RST delay is an inverter and a NOR instead.

Whole circuit
-------------

Transient cost of the first run
   The first tone run took over 14 CPU-minutes, because a 50 ps print step
   also capped the internal time step at 50 ps. The decks now print at 1 ns
   and let the breakpoints of the control edges set the step.

CMFB operating point in the whole circuit
   The switched-capacitor CMFB has no DC path, so the operating point put the
   integrator outputs at a rail and the first samples of a run were still
   settling (pair spread 20 % at tt). The benches now add a servo through
   1 Gohm that gives each control node the value the CMFB settles to. It
   carries picoamperes in the transient. Power-up from discharged capacitors
   is covered by the startup bench instead.

Transient cost of the tap drivers
   The two tap drivers hold about 760 of the circuit's 1030 transistors. A
   whole-circuit window costs about 0.9 CPU-minute on a quiet machine and 1.4
   with every core busy, against the 0.5 planned, and ngspice spends about
   50 s of every run expanding the kit's device subcircuits. CI took 72
   minutes against the 45 aimed at. A leaner driver is the next step. Sharing the CMFB phases of
   both channels would save a little and needs a port change.

Noise figure over its limit
   The noise estimate at tt is 22.3 dB against 20 dB. The splitter units'
   partition noise is 89 source units, far above the 5 planned for units,
   switches and 1/f together, and the readout term is 16 units against 12.
   The units run in weak inversion, so their channel noise current is close
   to that of a device with the whole Gm's transconductance. Lower unit gm
   (less quiescent current, or degeneration where the headroom allows) is
   the next step.

Both walks in one transient
   To save a reset window, one transient walked +30 mV in windows 1 to 8 and
   -30 mV in windows 9 to 16. The input step then fell inside the last 5 ns
   of the Q channel's window 8 (or the first 5 ns of the I channel's window 9,
   whichever edge it was placed on), and the tap error read 2.4 % instead of
   1 %. The walk bench ran two transients of the same sample again, until
   a discarded window was put at the DC step (run times, Third round).

Gain at the edge of its window at ss_hot
   With Cs = 16 pF the tone bench gave 9.46 dB at tt, 7.09 dB at ss_hot and
   11.98 dB at ff_cold, 0.09 dB inside the 7 dB limit. Cs became 15.2 pF,
   which gives 9.92, 7.55 and 12.45 dB, about 0.55 dB inside either limit.
   With the 500 ohm input resistors below, Cs is 27.5 pF, which gives
   9.86, 7.57 and 12.24 dB (schematic runs at tt, ss_hot and ff_cold).

Closing the corners
-------------------

These entries come from the second round of work on the schematic, which
closed the noise figure, the cost of sign-off and the crossed corners.

Noise figure over its limit, attempts
   Every current noise, the units' partition noise included, refers to the
   EMF through the square of Rin + 100 ohm + Z_Vs, so the input resistor is
   the strongest knob. Each attempt below is a run of the noise bench at tt
   on the schematic, in source units. Split is the units' partition noise,
   and the Gm side holds the input resistors, regulators and sinks.

   =====  ===========================================  ======  =====  =======  ========  =======
   Try    Change                                       nf_db   Split  Gm side  Returns   Readout
   =====  ===========================================  ======  =====  =======  ========  =======
   0      First circuit, source at 290 K               22.42   92.5   43.3     18.0      16.8
   1      Rin 500 ohm, 120 uA a side, Cs 27.5 pF,      19.23   32.3   26.0     6.7       16.2
          reset gates 1.4 times wider
   2      1 plus steering switches w = 12 um (kept)    19.24   32.3   26.0     6.7       16.3
   3      2 plus regulator and load a third wider      19.10   32.1   23.8     6.6       16.2
   =====  ===========================================  ======  =====  =======  ========  =======

   Try 3 raised the regulated loop's gain at 50 MHz at ss_hot only from 7.44
   to 7.93 for about 0.58 mW, so it was dropped. The readout term (16 units)
   is now the largest single one, and Ch of 12 pF and a quieter OTA in
   readout were not tried.

Source resistors at the corner temperature
   The noise bench's source resistors sat at the corner temperature, which
   read about 0.15 dB low against the 290 K reference. A resistor given its
   own temp in ngspice 45 made the noise of the circuit temperature plus that
   value (temp = 16.85 at 27 C gave 317 K), so the bench sets dtemp to
   16.85 C less the corner temperature, and the run shows the source at 290 K.

Units near triode at ss_cold
   With 500 ohm and 120 uA the peak unit current pulled the part drain down
   and left the 4-unit units 25 mV above V_DSAT at the -100 mV peak at
   ss_cold. Steering switches 1.5 times wider (w = 12 um) raise the part
   drain by 20 mV and restore 46 mV.

Regulated loop gain below the plan's 9 at 50 MHz
   The loop's gain at 50 MHz falls with Rin, from 9.61 to 7.44 at ss_hot
   (9.32 at ss_cold). Worst image rejection over the seeds run fell from
   51.9 to 41.8 dB (tt, 1.62 V, -40 C, sample 4), with 0.9 degrees of phase
   error, which is the Z_Vs cost that the plan foresaw. Both image rows still
   hold, so the rule of 9 or more is left unmet and the loop is unchanged.

Startup blind to a stuck output
   The startup figure took the last time the output common mode left 10 mV of
   its own final value and never compared that value with Vcm, so an output
   stuck at a rail read 0 ns and passed. A point now also counts as unsettled
   while the common mode is more than 20 mV from Vcm, over a 3.2 us run, so an
   output that never settles reads 2200 ns against the 2000 ns limit.

Loop margins passed without a crossing
   The OTA and CMFB margins started at 180 degrees, and a failed meas kept its
   previous value, so a loop that never crossed unity gain was dropped or read
   a stale crossing. One include, shared by the loops bench and its test case,
   now finds the first unity-gain fall with vector operations and gives
   -1000 degrees when there is none.

KLU in the loop sweeps
   The sweeps of the loops bench gave the same margins with KLU in half the
   CPU (120 s against 229 s at tt, two runs in turn on this machine), so the
   loops deck uses it like the transients. Only .noise keeps the default
   solver.

Output common mode off Vcm over process
   The integrator's output common mode settled 17 mV below Vcm at ss_cold
   and 25 mV above it at fs, 1.62 V, 85 C, where the repaired startup bench
   failed. The switched-capacitor CMFB held the control node at the IB diode
   voltage, while the sinks need a gate voltage that follows the fold PMOS,
   the keeper and the input devices, which are other device types at other
   V_DS. A 1/16 replica of one OTA half, with its inputs at Vcm and a
   diode-connected sink behind a copy of the NMOS cascode, now makes the CMFB
   reference. Its sink is 5 % wider than the exact scale, because the
   replica's output sits one sink V_GS below Vcm. The startup bench reads the
   common mode within 11 mV of Vcm at every locked and crossed corner
   (schematic, before the merge with the 27.5 pF integrator). The replica
   costs about 0.37 mW for the four integrators.

Integrating side reset while RD and RST cross
   The reset decode of the integrating side was RD and a delayed RST, so with
   RST 300 ps ahead of RD its reset gates rose to 1.6 V at tt (1.95 V at
   ff_cold) for a few hundred picoseconds. RD and RST now pass a 51 kohm and
   100 fF filter before they reset both integrators, so only an overlap of
   about 3 ns or more does it. The driver bench reads 0.55 mV on the
   integrating side's reset gates with RST 300 ps ahead or behind, at tt and
   ff_cold, and 0.56 mV with RST 3 ns ahead at ff_cold.

Leaner tap driver not kept
   A driver with RC-delayed enables and o22ai part gates (276 transistors
   against 382, plus nine res_high_po and nine MIM capacitors) kept the
   make-before-break overlap (348 ps at ss_cold), but the walk's tap error
   rose to 2.24 % at tt, 1.62 V, seed 1, mostly at code 4, and its cause was
   not found. It also saved only 15 % of the tone bench's CPU (223 s against
   263 s, both runs at once on one machine). The first driver is kept, with
   the reset filter above.

Make-before-break overlap eroded by the wider switches
   The steering switches became 1.5 times wider for the units' headroom, and
   their gates load the a22o_2 part gates more. The driver bench now reads a
   worst overlap of 10 ps at tt, 0.9 ps at ff_cold and 23 ps at ss_cold, and a
   part-drain dip of 97, 104 and 80 mV, against 40 ps and 57 mV before (kit
   cell netlists). The overlap is still positive at every locked corner, and
   the rows that a dip would move (tone, walk) are met. Stronger part gates
   double their transistors, which the cost of sign-off can not take now.

Kit cells without junction areas
   signoff accepts parasitics = "c" on the driver's sky130_fd_sc_hd cells,
   but signoff sim still writes the kit's netlists, which have no ad, as, pd
   or ps. The driver bench therefore has a second run, `make driver-drawn`,
   that swaps in each cell as signoff extract writes it from the kit's layout.

Cost of a whole-circuit run
   ngspice's own accounting of the tone deck at tt (old circuit, KLU) gives
   253 s in all: 50 s to expand and parse the netlist, 161 s in device
   evaluation and 30 s in the sparse solver, over 5781 time points at 4.5
   iterations each. Device evaluation dominates, and most time points are
   forced by the 100 ps control and clock edges. Device bypass
   (bypass = 1) cut the evaluation by about 18 % but moved the gain by
   0.01 dB, so it is not used.

Image rejection stretch goal lost
   The CI run of f13c143 reads 39.1 dB at the worst of 16 seeds and
   temperatures (tt, 1.62 V, -40 C, sample 2), against 46.9 dB for the
   first circuit. The 30 dB row holds with 9 dB to spare, but the 40 dB
   stretch goal is missed. The 500 ohm input resistors make the regulated
   loop's input impedance a larger share of the Gm, and the loop's gain at
   50 MHz fell to 7.45 at ss_hot, so the I/Q bandwidth mismatch of a seed
   shows as phase error. More regulator gain for the same power is the next
   knob.

Missing keepers caught only at ff_cold
   With the OTA keepers left out, the recycling OTA did not fall into its
   dead state in the startup bench. It settles 5 to 10 mV further from Vcm
   instead, which the startup row catches only at ff_cold (19.0 mV off Vcm
   with 4.3 mV of ripple, so 2200 ns). Before the replica reference the same
   fault was caught at ss_cold only. The catch is thin, and a bench that
   finds the dead state itself (an operating point from zero with the reset
   gates closed) would be stronger. The entry "Missing keepers caught by a
   step artefact" below shows that this catch came from the 0.2 ns step.

Make before break lost at crossed corners
   The crossed-corner runs (doc/crossed_corners.rst) meet every locked row
   at every crossing, but the driver bench shows the part gates breaking
   2.3 to 5.3 ps before they make at sf, 1.62 V, -40 C and at ff and sf,
   1.62 V, 85 C, with a part-drain dip of up to 132 mV, and the return gates
   breaking 11 to 22 ps early at sf, 1.62 V, -40 C and fs, 1.62 V, 85 C.
   The wider steering switches load the a22o_2 part gates, and the o22a_2
   return gates are slow at the cold end. The dips are too short to move the
   tone or settle figures there, so the item is open rather than mended.
   Stronger gates double the cells' transistors, which the cost of sign-off
   can not take now, and a skew between the early and late tap copies is the
   cheaper next step.

Cost of sign-off, second round
   The runs of the CI run of f13c143 sum to 356 minutes against 180. The
   attempts below were run on one machine, each against its own base run
   started at the same time, at tt unless named; each figure is from the
   schematic.

   - LTE tolerance (trtol = 14 against 7): 13 % less CPU on the image deck
     of the worst seed (tt, 1.62 V, -40 C, sample 2), but its image
     rejection read 43.1 dB against 39.1 dB at the bench's settings and
     38.7 dB with a five times finer step, because the phase error (-0.76
     against -1.26 and -1.32 degrees) follows how the edges are resolved.
     Not used. A looser reltol gives the same time points and was dropped
     with it.
   - Larger step limit in the walk (3 ns and 5 ns against 1 ns): 13564
     time points against 14103 and no less CPU, since the edges set the
     step. Not used.
   - More Newton iterations before a step is cut (itl4 = 30): the same
     time points and figures to ten digits, so no step was being cut for
     convergence. Not used.
   - Control waveforms from behavioural sources, which set no breakpoints:
     898 time points over 890 ns, so every edge of the driver fell on the
     1 ns grid. Not used.
   - loops: the two tap drivers only hold static levels there, and each .ac
     point loaded their 780 transistors. The switch gates now sit at those
     levels as DC sources at the rails, as the OTA part of the deck had them:
     the same OTA and CMFB margins, a regulated-loop margin 0.009 degrees
     away and 3.7 times less CPU (91 s against 25 s). Kept. Dropping the Q
     channel instead was not kept: the channels share the IF input, and the
     I channel's loop gain at 50 MHz read 11.9 without it against 9.5.
   - startup: a 1 ns step limit against 0.2 ns, 30 % less CPU. Against a
     0.1 ns reference the final common mode moved 0.1 mV at tt and 1.5 mV at
     ff_cold, where the 0.2 ns step was 4 mV off (-8.6 mV against -4.6 mV).
     Kept.
   - Planted faults: the long input resistor now fails the noise row, which
     runs at tt alone (23.1 dB against 20 dB), instead of rerunning the tone
     bench at four corners. Kept.

   The CI run of 6fc781b, with these changes, sums to 170.8 minutes and
   took 23 minutes on 8 cores (run times), under both bars. Most of
   the fall is the machine: the benches that did not change (image, walk,
   alias, tone, settle, noise) ran 1.5 to 2.2 times faster than in the CI
   run of f13c143. Scaled to this run, the changes above saved about 33
   minutes, without which the sum would have been near 204 minutes.

   The margin is 5 %, and the whole-circuit benches, whose runs the locked
   rows fix (image 16, walk 8 with two transients each, alias 3 with four,
   tone 4), take 152 of the 171 minutes. On a machine as slow as the one
   of f13c143 the sum would be near 300 minutes. The two tap drivers, run
   alone from the tone bench's control waveforms with their outputs
   unloaded, take 67 s of the tone deck's 128 s (tt, one run on a quiet
   machine), and they hold 780 of its 1151 transistors. For such a machine
   to stay under 180 minutes, with the block benches and faults near 35
   minutes there, the whole-circuit runs would need to cost about 55 % of
   what they do now. A driver that cost nothing would leave between about
   30 % (in proportion to the transistors, at the same time points) and
   50 % (the tone deck less the drivers' own run), so the drivers would
   have to cost a third of what they do now or less, while they carry the
   make-before-break that the tap error and the part drains rest on. No bench, step or solver
   setting tried here reaches it without moving a figure, so the margin
   rests on the machine, and the sequencer's co-simulation, the model and
   the drawn core will add runs to it.

Missing keepers caught by a step artefact
   The startup bench's step came under review with its cost. At ff_cold,
   with the OTA keepers left out, the final common mode sat -19.0 mV from
   Vcm with a 0.2 ns step limit, which with 4.3 mV of ripple crossed the
   20 mV bound and gave 2200 ns, but -14.6 mV with 0.05 ns, -9.9 mV with
   0.1 ns, -11.9 mV with 0.5 ns and -11.4 mV with 1 ns, all of which pass.
   Without the keepers the common mode moves by several millivolts with
   the step, so none of these is a converged figure. The healthy circuit
   moves the same way (-8.6 mV at 0.2 ns, -4.6 mV at 0.1 ns, -6.1 mV at
   1 ns). The catch came from the step, not from the circuit: without the
   keepers the OTA still starts in the startup bench, and settles about
   5 mV further from Vcm. keepers_missing stays as a listed miss. The loops
   bench does not catch it either, because its operating-point helper puts
   the common mode where the CMFB holds it (margins within 0.2 degrees).
   A new circuit fault, ota_compensation_missing, leaves out the 3.2 pF
   across the OTA's outputs, and the integrator_stability row catches it:
   the OTA's margin falls to 34.5 degrees in integration at tt (41.6 with
   the capacitor drawn 12 um square).


Drawing the core
----------------

These entries come from drawing gm_splitter (doc/layout.rst). Each failure
is a report of `signoff run signoff/gemtap_core.toml` on an earlier version
of layout/gm_splitter.tcl.

Poly resistor heads too close to the tap rails
   The heads of the input resistors and of the 2.85 um row sat 0.32 to
   0.42 um from the substrate tap rails, under the 0.48 um that poly.9 asks
   between a poly resistor and diffusion. The rails moved 0.3 um away.

Bus lines under the metal3 minimum area
   The INP and INN bus lines each join a single track, so they were one via
   long (0.17 um2, under met3.6). Every bus line is now at least 0.6 um long.

Long fingers out of latch-up reach
   With 20 um and then 40 um fingers, the middle of the PMOS loads sat more
   than 15 um from the n-well taps above and below the row (LU.3, 30
   places). A tap column now stands between every two devices of the
   regulator, sink and load rows.

Tap columns against the rails
   The local interconnect of the first tap columns stopped 0.15 um short of
   the rails' (li.3), and where a column met the rail under a wide dummy tie
   the metal1 corner fell within 0.28 um of that wide metal (met1.3a). The
   columns now overlap the rails they join, and the regulator's columns stop
   short of the input resistors' rail, since the rail below ties them.

Regulator gate resistance
   A 40 um finger of l = 0.45 um contacted at one end puts about 1.4 kohm of
   poly in series with 0.15 pF of gate (a pole near 760 MHz) inside the
   regulated loop, which a capacitance-only extraction would not show. The
   regulator's gates are contacted at both ends, a quarter of the
   resistance.

Cost of the extracted core
   The first layout had 20 um regulator and load fingers and 8 um sink
   fingers, 81 transistors in all against 23 in the schematic. The whole
   circuit holds two cores, and a tone run at tt on the core with 12 um sink
   fingers and 40 um regulator and load fingers (53 transistors) took 9 to
   13 % more CPU than on the schematic, in three pairs of runs at once on
   one machine (ngspice's own count: 6741 equations against 6433, the same
   time points). The regulator is now three 40 um fingers a half, the loads
   two 60 um fingers and the sinks one 24 um finger, 45 transistors in all.

Loop probes lost in the extracted core
   The loops deck built each channel from the schematic's gm_side and
   gm_bias so that a probe could sit between the regulator output and the
   units' gates. The extracted core is one flat netlist in which both are the
   net GP (or GN), so the first whole run with the layout voided all three
   stability rows (unknown subcircuit gm_bias). The bench is now a command,
   scripts/loops_probed.py, that copies the core as signoff gives it, moves
   the regulator and load drains onto a net of their own and runs the same
   deck with the probe between the two. At tt the regulated loop reads 79.3
   degrees and a loop gain of 8.70 at 50 MHz extracted, against 80.3 degrees
   and 9.47 on the schematic through the same script (two `signoff sim` runs,
   with and without --schematic).

Circuit faults that no longer reached the simulated core
   The long input resistor and the missing compensation capacitor were
   patches to spice/gm_splitter.spice alone. With the layout in place every
   whole-circuit run simulates the extracted core, so the first patch left
   the noise figure unchanged and the fault was not caught. Both patches now
   change the layout script in the same way, and their faults rebuild the
   layout. With the long resistor drawn, the layout passes DRC and LVS and
   the noise figure reads 23.1 dB at tt (a `signoff sim` run on a patched
   copy).

Image stretch goal met, then lost, with the draws
   The first CI run with the drawn core (57dbe42) read 43.1 dB of image
   rejection at the worst of its 16 seeds and temperatures, over the 40 dB
   stretch goal. Moving the two sink resistors side by side (2b23770) changed
   only where two resistors stand and the wires to them, yet the worst seed read
   38.6 dB (tt, 1.62 V, 85 C, sample 8). The extracted netlist lists its
   devices in another order, so each seed gives other devices other mismatch
   draws, and the worst of 16 moves by several dB with that alone. The 30 dB
   row holds by 8.6 dB, and the stretch goal stands in signoff/pending with
   the later figure.

Equal current density
---------------------

These entries come from the cure of the tap error at the slow cold corner and
from the checks that came with it.

Tap levels pulled in at ss_cold
   At ss_cold the 24 equal steering switches passed the 4-unit part's current
   at four times the current density of the 1-unit part's, near saturation,
   so their gate-source voltages differed by about n VT ln 4 and the 4-unit
   drain sat about 50 mV below the 1-unit drain. The units' output resistance
   turned that into a share error that pulled the +/-1/8 levels in at every
   seed (code 3 at -0.876 of an eighth in the worst seed). The whole-circuit
   walk at ss_cold read 0.93 to 1.91 % over 8 seeds (`make walk-ss-cold` on
   commit 9667775, recorded runs) and the core alone 1.60 %. Each part now
   passes through one 6 um switch per unit, so every switch carries one
   unit's current. The core alone reads 0.60, 0.76, 0.51 and 0.76 % at tt,
   ss_cold, ss_hot and ff_cold (8 seeds at 1.62 V each, `signoff run
   signoff/gemtap_core.toml`), against 0.77, 1.60, 0.97 and 0.87 %.
   The whole-circuit walk at ss_cold now reads 0.51 to 1.01 % over the same
   8 seeds with the same deck, and 0.51 to 0.98 % with the walk in one
   transient (recorded runs). The switches stay equal-sized, and each is an
   instance of its own with its own mismatch draw.

Driver bench lost with the extracted core
   The driver bench took the Q side's bias load from the schematic's gm_bias,
   which the flat extracted core no longer has, so the deck stopped at its
   first line. The deck now draws the Q side's IBN diode and its degeneration
   itself, and steer's four outputs have their own sources, whose charge at
   each edge it prints.

4-unit gates too slow with the cure
   With one switch per unit the 4-unit part's gates carry twice their former
   load. On a22o_2 the worst make-before-break overlap fell to -86.9 ps at
   tt and -89.2 ps at ff_cold, and the part drain dipped 138 and 145 mV.
   The 4-unit gates are a22o_4 and the 1-unit gates, at half the load,
   a22o_1.

Window edge at ff_cold
   With the part-gate cells resized, ff_cold still read -1.4 ps. At a window
   edge the new S4A waited for the heavily loaded sel_true while the old C4B
   broke on the fast tap2_bar_late. The late stages of SEL and TAP2 are now
   inv_1, which gives 2.6 ps at ff_cold and 26.8 ps at tt and saves 8
   transistors. TAP2's early stages as inv_4 made it worse (-3.7 ps at
   ff_cold) and were dropped.

Part-gate overlap at the sf cold crossing
   The driver bench at the crossings after the cure reads -17.0 ps on the
   part gates at sf, 1.62 V, -40 C, against -5.3 ps before, with a part-drain
   dip of 123 mV. We take the cause to be the window-edge timing that the
   heavier 4-unit gates and the inv_1 late stages of SEL and TAP2 moved,
   with the slow NMOS and fast PMOS of sf moving it further, but no run has
   confirmed it and no fix has been tried. It stands as an open item, and
   the locked corners keep 2.6 ps or more.

Sideband sign of the image fit's test cases
   The image fit took the nearest of +/-90 degrees between the I and Q
   phases, so its test cases could put the wanted sideband at -90 degrees
   and still pass. A run at tt (1.8 V, 27 C, no mismatch draw) reads +89.94
   degrees after the 5 ns offset is removed, because Q's taps run 5 ns
   after I's. The fit now fails when the difference is not positive, and the
   cases were rewritten with the wanted sideband at +90 degrees.

Recorded tone_cm run stopped by the extracted core
   benches/tone_cm.sp found the source nodes through the schematic's names
   inside gm_splitter, which the extracted core does not have, so `make
   tone-cm` stopped at its operating point. The deck now reads the mean of
   the source nodes at the input pins, where the floating source carries no
   DC current, and read 0.52405 V on commit 3400a5b against 0.52395 V from
   the schematic's inner nodes before (recorded runs).

retime
------

retime passes the six I controls on the rising CLK edge and the six Q
controls on the falling edge, so the Q gates follow the I gates by the
clock's high time whatever the routed sequencer's delays. Each bit is a
clocked-inverter (C2MOS) flip-flop of 12 devices: an input inverter, a
master and a slave clocked inverter and an output inverter sized as an
inv_2. The Q flops are the same cell with the clock pair swapped. The pair
comes from CLK through two stages on each side (an inverter and a driver
for the true phase, an always-on transmission gate and an equal driver for
the complement), and a cross-coupled pair at the drivers pulls the two
crossings together. Every output is loaded as one inv_4 input: SEL meets the
inv_4 of tap_driver, and TAP2 (an inv_2) and the other bits (an inv_1) each
carry a dummy inverter with its output left open that makes up the
difference. Each of the twelve wires to the drivers carries an estimated
10 fF.

retime holds 176 transistors: 144 in the flops, 12 in the clock pair and 20
in the dummy loads. The whole circuit goes from 1279 to 1455 transistors
with the core counted as its 23-device schematic, or from 1323 to 1499 as
simulated, with the extracted core's 45 devices. The sky130_fd_sc_hd cells
are counted device by device from the kit's netlists.

Latch lost its hold against the sequencer's launch
   The first cell was a clocked-inverter latch (6 devices a bit), the I
   latches transparent while CLK is high. The sequencer launches the I
   controls on the falling edge, which is the latch's closing edge, and in
   d_cosim its outputs start to move 2 ps after CLK passes mid-rail, with a
   100 ps ramp. The clock pair turns the latch off 95 ps (ff_cold) to 164 ps
   (ss_cold) after that crossing, so the new data reached the storage node
   first. At ss_cold every rising I output moved at the falling edge, 5 ns
   early, and at ff_cold the storage node moved 0.6 V without flipping the
   output. A flip-flop samples its input at the rising edge only, half a
   clock from either sequencer launch, so retime is now master-slave and its
   timing no longer rests on the sequencer's minimum clock-to-output delay.
   It costs 72 more devices than the latches. The C2MOS stages stay off
   while both phases are high or both low, so the new data does not race
   through the slave at the falling edge.

Falling edges of the Q outputs late
   With the first stage of the true phase an inv_1, which drives the large
   driver's gate, and the transmission gate sized as that inv_1, the true
   phase fell 32 ps later after the falling CLK edge than the complement
   fell after the rising one at tt. Every falling Q output was 25 to 30 ps
   late against its I output, while the rising outputs agreed within 4 ps.
   The first inverter is now 3.2/1.4 um with balanced edges and the
   transmission gate 2/1.3 um to match it, and a cross-coupled pair at the
   drivers halved the spread that was left at the cold corners. A bench of
   retime alone, with kit inverters as loads and the sequencer in d_cosim,
   reads every Q output within -8.0 to +6.2 ps of its I output plus 5 ns
   over the four locked corners, -11.5 ps at fs, 1.62 V, 85 C and +10.7 ps
   at sf, 1.62 V, -40 C. What is left follows the switching threshold of
   the first stages against the 100 ps CLK edges, so at one corner both
   edges move the same way.

Held nodes at the fast hot corner
   The master holds for the half clock in which its phase is opaque, and the
   slave for the other half. At ff, 85 C and 1.98 V a held master node
   ended that half clock 38 mV inside its rail. A held slave node
   starts 0.12 V beyond its rail from the clock feedthrough and drifted
   71 mV back, so it stayed beyond the rail. The cells need no keeper.

Unknown state at start-up
   The flops' operating point is arbitrary: in the bench of retime alone it
   put every I output high (SEL = 1) and every Q output low. The sequencer
   drives its reset values (SEL = 0, RD = RST = 1) while RST_N is low, and
   the Q flops pass them at the first falling CLK edge and the I flops at the
   first rising edge, 5 ns and 10 ns into the run. The reset window lasts
   until 160 ns, and after power-up RD and RST stay asserted for 600 ns, so
   the unknown state never reaches a counted window.

Cost of retime in a whole-circuit run
   A copy of the tone deck with the sequencer in d_cosim was run at tt with
   gemtap and with iq_pair in its place, both at once on one machine, with
   ngspice's own accounting. retime took the run from 210 s to 310 s
   (+47 %), with 18560 time points against 15197 and 82780 iterations
   against 60161, while it adds 13 % of the transistors. Its flops and clock
   pair switch a few hundred picoseconds after each CLK edge, away from the
   breakpoints of the sources, so the step is cut twice at every edge. The
   same pair of runs with the standard stimulus took 91 s and 147 s (+62 %),
   but there the controls change on the capturing edge and the flops took
   them a clock late, so only its time is of use. The sequencer in d_cosim
   costs more than retime: the tone deck on iq_pair took 91 s with the
   stimulus and 210 s with the sequencer, whose events add time points
   (15197 against 5910).

Sequencer in the circuit
------------------------

benches/sequencer.inc runs rtl/sequencer.sv in Icarus through d_cosim, with
one input vector (CLK, RST_N, TM) and one output vector (the twelve
controls). The inputs are read at mid-supply by an adc_bridge and the
controls leave through dac_bridges with 100 ps edges into retime. The tone
bench, at every corner, and the modes bench run it.

Time points of d_cosim
   ngspice cuts the transient tolerance trtol from 7 to 1 as soon as a deck
   holds an XSPICE device, and says so in the log. Copies of the tone deck
   on iq_pair were run to 300 ns at tt, each against the same deck with
   sources (1972 time points, 315 of them rejected): an adc_bridge on CLK
   feeding one digital buffer took 4279 (1034 rejected), the bridge with the
   sequencer 4567, and the sequencer and dac_bridges on dummy loads 4769. A
   d_source clock read from a file in place of the adc_bridge took 4837, and
   bridge and d_cosim delays of 300 ps in place of 1 ps took 5344 and 5710.
   A clock generated inside the Verilog stopped the Icarus shim with time
   reversal errors, as ngspice rejected steps behind Icarus's time. The
   bridges carry logic levels into retime, so benches/sequencer.inc sets
   xtrtol = 7, the tolerance that every other bench runs with. At tt the
   tone then reads 9.8387 dB against 9.8433 dB with trtol at 1, and the
   same tone driven from sources read 9.8306 dB. Side by side, the tone
   with the sequencer took 125 s and the same deck with sources at the
   sequencer's launch edges 85 s, so the sequencer still costs about half a
   run more. It runs in the tone and modes benches, and the image and walk
   benches, which make 24 of the runs, drive retime from sources written
   from the RTL, each edge where the sequencer launches it. Their figures
   rest on retime and on the words the RTL gives, not on the sequencer's
   routed delays, which retime removes.

Tone at ss_hot never started
   In the first CI run with the sequencer (commit df4f1d6) the tone at
   ss_hot was still in ngspice after the 30 minutes that signoff allows,
   and again in the next (commit 08e50b0, with xtrtol = 7), although the
   same deck had finished in about 2 minutes when run alone. Its operating
   point fails gmin and source stepping, and so does the same deck with
   sources in place of the sequencer, while retime alone solves at once. So
   ngspice falls back to its transient search for an operating point, which
   with d_cosim in the deck finished in some runs and stalled in others.
   Tried on the operating point at ss_hot: more gmin and source steps, a
   nodeset on the held nodes, and CLK starting low so that no bridge input
   crosses during source stepping, all without success, and gmin of 1e-11 S,
   which solved it alone but not in the tone deck at tt. rshunt of 1 Gohm
   solved it, but it loads the CMFB control nodes as the operating-point
   servo does, and the pair spread at ss_hot went to 3.3 % as the circuit
   settled over the samples. The tone and modes benches now start from
   discharged capacitors with no operating point (uic), and hold RST_N low
   for the 600 ns power-up wait, so the reset window starts at 600 ns. At
   tt the tone then reads 9.8376 dB and a pair spread of 0.054 %, against
   9.8387 dB and 0.057 % from an operating point, and at ss_hot 7.557 dB and
   0.15 %. The image and walk benches, with sources in place of the
   sequencer, keep their operating point, which ngspice's transient search
   finds.

Sequencer flow
--------------

scripts/flow.sh runs the kit's stock OpenROAD flow (sky130hd) on
rtl/sequencer.sv into build/flow, with flow/config.mk and
flow/constraint.sdc. OpenSTA then times the routed netlist with the flow's
extracted parasitics at the slow corner (ss_n40C_1v60) and the fast corner
(ff_n40C_1v95), and takes its power at tt_025C_1v80 with the activity of the
logic bench's VCD. The script prints the flow rows' figures and fails when a
tool, a report, the VCD or a figure is missing. The flow's `make lvs` is not
run, because the kit's deck cannot read the cells' CDL.

The constraints follow retime, whose flip-flops capture the controls. An I
control launched on a falling edge must arrive before the next rising edge,
on which its flip-flop takes it, and must not change until that flip-flop's
hold has passed. The Q controls are the mirror image. The first cut was
constrained for latches, which close on the launching edge (hold 0.3 ns after
the falling edge), and met that too (0.230 ns and 0.198 ns at the fast
corner). Once retime became flip-flops, the hold check moved to the
capturing edge, half a clock after the launch.

==========================  ==========================  ==================================================
Constraint                  Value                       Reason
==========================  ==========================  ==================================================
CLK                         10 ns
Derate                      0.95 early, 1.05 late       The flow rows' definition
Setup uncertainty           0.1 ns                      A 49/51 clock moves the falling edge by 0.1 ns,
                                                        which every half-clock path loses
I controls, setup           0.5 ns before the rising    retime's clock pair and its flip-flop's setup
                            edge
I controls, hold            0.3 ns after the rising     retime's clock pair and its flip-flop's hold
                            edge
Q controls                  The same, edges swapped     Launched on the rising edge
Output load                 5 fF                        One flip-flop input in retime and its wire
Input drive                 buf_4                       The IP's pins
RST_N                       Bounded by 10 ns, no hold   Asynchronous, and the synchroniser (arm, run)
                                                        takes its release at any time
TM                          1 ns after the rising       Quasi-static and read on the falling edge at a
                            edge, 0 ns at least         window boundary, taken from logic on CLK
==========================  ==========================  ==================================================

A run of scripts/flow.sh on commit df4f1d6 gave the figures below, with the
5 % derate. The worst setup path runs from TM to TAPI, and the worst hold
path from arm to run.

=========================  ===========  ===========
Worst slack (ns)           slow         fast
=========================  ===========  ===========
Setup, every path          1.541        3.381
Hold, every path           0.598        0.179
Setup, I controls          1.841        3.676
Hold, I controls           6.405        5.230
Setup, Q controls          2.067        3.733
Hold, Q controls           6.240        5.198
=========================  ===========  ===========

The routed block has 119 cells (24 flip-flops, 31 taps, 17 timing-repair
buffers and 4 clock buffers among them) in 1199 um2, on a die of 3217 um2,
and the router left no violation. Its power at tt and 1.8 V is 0.265 mW
over the six normal-mode windows that the logic bench dumps, the same on
the committed bench. The whole script took 48 s of wall time and 61
CPU-seconds with two cores.

Met3 spacing fault at the pins
   With the default spacing of two tracks the pins sat 1.36 um apart on met3
   at the die's edge, and the router still had one met3 spacing violation
   between CLK and SELI after 60 iterations, the later ones about 2 minutes
   each, when the run was stopped. The pins are placed four tracks apart
   (PLACE_PINS_ARGS), and routing is clean from its second iteration.

Slow corner
   At 1.6 V the kit's cold slow view is slower than its hot one. On the
   same netlist the worst setup slack was 1.33 ns with ss_n40C_1v60 and
   1.66 ns with ss_100C_1v60, so the flow's slow corner is the cold one, as
   at ss_cold.

Hold buffer on TM
   With TM's input delay counted from the falling edge that reads it, its
   minimum of 0 ns failed hold against the clock tree's latency, and the
   flow put a 1.2 ns dlygate4sd3_1 on TM, which then set the worst setup
   slack. TM is now counted from the rising edge, half a clock away.

Register activity lost in OpenSTA
   OpenSTA's read_vcd matched only the 16 ports, and the registers took a
   propagated default (10 million toggles a second on arm, none on
   slot[0]), which gave 0.16 mW. scripts/vcd_activity.py now writes each
   bit's toggle rate and duty from the VCD, and flow/power.tcl puts them on
   the driver of the net of that name. 39 of the 41 bits match. sel and
   sel_next are not in the netlist, because synthesis merged sel with SELI.

Falling-edge registers that reset to 1
   sky130hd has no falling-edge flip-flop with a set, so RDI, RSTI,
   TAPI[2], slot[1] and resetting are rising-edge dfstp_1 cells, each behind
   a clock inverter of its own (0.1 ns at the slow corner). Three I controls
   therefore launch later than the other three. retime passes every control
   on its own clock edge, so this skew does not reach the I/Q timing.

Real-number model
-----------------

The model bench simulates two blocks at the corner being judged, writes the
model's parameters, runs the model with the sequencer in Icarus and compares
its gain with a short whole-circuit tone (model bench, scripts/model_bench.py).

Gm block in the wrong state at -40 C
   The Gm block is an .ac of both channels on the 100 ohm source. At 1.62 V
   and -40 C four of eight seeds failed gmin and source stepping, and
   ngspice's transient fallback, which starts from the last failed iterate,
   settled with the regulated loop off: 0.83 to 0.97 mS with 23 to 28
   degrees of lead, against 1.64 mS and -13 degrees at the other seeds
   (the first model image record, on commit f6de1a1). The
   operating point is now a transient of 3 us in 1 ns steps from the start,
   with no stepping first. On the failing seed it gave 1.643 mS at -12.6
   degrees, as the good seeds do, and at tt the Gm moved by 0.03 % and 0.1
   degree against the Newton operating point.

Mismatch drift read as charge gain
   The first integrator block gave each integrator one test charge and took
   the charge gain from the rise of its output. At a seed, the Gm's and the
   returns' mismatch integrates a few millivolts at zero EMF as well, so two
   integrators of one seed read 28.8 and 30.0 pF, and the model's image
   rejection fell to 33.9 dB where the image bench reads 47.2 dB (the same
   record, 85 C, seed 4, against the CI run of 87846e9). Each
   integrator now takes a positive and then a negative charge in its first
   two windows, and the difference cancels the drift, which lands in the
   offset.

OTA lag read as a leak
   At the end of a window the OTA still lags its charge by about 1 %, and
   the output then rises to its settled value before the sampling instant.
   Taken at the window's end, the charge gain read 1 % low and the held
   value seemed to grow (a leak of -1.2e5 per second), which the first
   model also applied while integrating. The charge gain is now taken at
   the sampling instant, and the leak from 40 ns into the readout to the
   sampling instant reads under 1e4 per second at tt.

Seeds at every corner
   A bench that shares a configuration with a sampled row runs that row's
   seeds and conditions at every corner that signoff sim is given. The
   first model records ran 32 block simulations at once, which filled the
   memory and stopped other runs. The image record is a bench of its own in
   recorded/cases.toml, and each corner's record runs one job.
