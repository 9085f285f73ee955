Design review
=============

The plan was reviewed before any design work against the requirements alone,
and again after the first circuit, when the noise section was rewritten and the
landed circuit, its benches and its documents were read. Each finding below is
a case that failed, with its severity, the fix as built and the bench or run
that covers it. Unless another run is named, figures come from the CI run of
commit 2b23770, which the CI run of 065d21d repeated exactly. The README's
table now holds the CI run of 4e00e17, with retime, the sequencer and the
model. Rows 21 to 23 and 33 name the CI run of 6133868, before them.
Every whole-circuit run there
simulates the Gm/splitter core as extracted from its layout and the other
blocks as schematics.
Where a row is still open the reason is given, and the same item stands in
signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by

   * - 1
     - The seven units carry the whole Gm current, so each odd eighth is a
       seventh of it and the sum of tap magnitudes is 60/7. With Cs = 14 pF
       the gain was 11.0 dB at tt and 13.5 dB at ff_cold.
     - high
     - Taps counted in sevenths of the current. With the 500 ohm input
       resistors of the noise revision, Cs is 27.5 pF a side, which centres
       the gain between ss_hot and ff_cold. Reset gate 265 ohm at ss_cold.
     - tone at every corner (conversion_gain): 9.85 dB at tt, 7.55 dB at ss_hot and 12.23 dB at ff_cold. settle (settling):
       0.030 % at worst. model_agreement: 0.118, 0.002, 0.184 and 0.152 dB at tt,
       ss_cold, ss_hot and ff_cold (model bench, CI run of 4e00e17), the
       model's taps from the same table of sevenths.
   * - 2
     - In walk mode the quiescent currents are not chopped, so the P and N
       splitters' share mismatch puts several percent on a level.
     - high
     - Each level is half the difference of a +30 mV and a -30 mV walk
       through the same integrator, in two transients of the same sample so
       both share the mismatch draw.
     - walk (tap_error): 0.34 to 1.20 % over eight seeds at tt and 1.62 V. The eight
       levels of each channel are printed.
   * - 3
     - The readout into a 1 to 1.5 pF output node leaves kT/C of about 47
       source units on the held sample.
     - high
     - Ch = 8 pF at each pin and an OTA that slews and settles 9 pF a side.
       The noise bench adds the readout term from .noise in readout.
     - noise (noise_figure): readout term 16.3 units, noise figure
       19.26 dB estimated at tt. settle: 0.030 % at worst. tone: 8.35 mW at tt.
   * - 4
     - At ss_cold a plain regulator, standard NMOS switches at Vcm and the
       ping-pong NMOS switches run out of headroom.
     - high
     - Low-Vt regulator (Vs 0.58 V at ss_cold, over the 0.5 V budget), 24
       equal low-Vt steering switches (w = 12 um) that pass their current as
       cascodes, PMOS returns steered at the integrator inputs, low-Vt
       transmission gates for reset and readout with the PMOS well tied to one
       side. The 4-unit units keep 46 mV above V_DSAT at the -100 mV peak at
       ss_cold (operating point of the front end).
     - tone and loops at every corner, alias (36.8 dB at ss_hot at worst), image at
       1.62 V and both temperature ends (38.6 dB at the worst of 16 seeds and
       temperatures).
   * - 5
     - The first window of a run starts from an integrator that was never
       reset.
     - high
     - RD and RST asserted together reset both integrators. Every bench
       starts with that window, and the first sample counted is the one
       integrated in the window after it.
     - tone (function_typical, function): pair spread 0.026 % at tt and
       0.048 % (ss_cold) at worst.
   * - 6
     - The PMOS returns sat after the sign switches, so their noise, 1/f and
       mismatch were never chopped.
     - medium
     - The returns are steered at the integrator inputs with the 4-unit
       part's sign. The noise bench weights each source by its own steering.
     - noise: returns 6.7 source units at tt. tone: pair spread as
       above.
   * - 7
     - Q lags I by the clock's high time, so 1 % of duty error costs
       0.031 rad of phase.
     - medium
     - The clock's 50 +/- 1 % duty cycle is stated in the port table.
       retime passes the I controls on the rising edge and the Q controls on
       the falling edge, so the Q gates follow the I gates by the clock's high
       time. `make image-duty49` was not rerun with retime.
     - `make image-duty49` (recorded runs): 35.4 and 34.5 dB at seeds 1 and 2, against 56.3 and 48.6 dB with a 50 % clock, on the first circuit's front end. The 100 ps cost 1.8 degrees of phase, as predicted.
   * - 8
     - A source whose common mode differs from the Gm source nodes drives a
       common-mode current that ramps the integrator inputs.
     - medium
     - The port table requires a floating source, and every bench drives the
       input from one.
     - `make tone-cm` (recorded runs): 32.4 uA from a source 5 mV above Vs (about 8 uA a side, over the 5 uA budget), with the gain 0.03 dB lower and the pair spread 0.009 %.
   * - 9
     - At 1 CPU-minute a window the locked rows take about 55 minutes of CI.
     - medium
     - Print step of 1 ns so the control edges set the time step, the two
       walks as two transients of one deck, 40 points a decade in the OTA
       and CMFB sweeps and 20 in the regulated-loop sweeps, KLU in every
       transient and sweep.
     - Missed: see case 20.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by

   * - A
     - Every whole-circuit bench drives the controls from sources, so a
       sequencer that updated the Q controls before the I edge would pass
       every row while selecting the other sideband.
     - high
     - Not built yet: once the sequencer exists, the tone bench runs at every
       corner with it driving tap_driver through d_cosim and checks the sign
       of the I/Q phase, with a short d_cosim run of each test mode.
     - Open item in signoff/pending.
   * - B
     - The OTA's stability was checked only in readout, with Ch as its load.
       In integration and reset Ch is disconnected and the margin falls.
     - high
     - The loops bench runs the differential and CMFB loops in readout,
       integration and reset and reports the worst of the three. A 3.2 pF
       capacitor across the OTA outputs holds the margin without Ch.
     - loops: OTA 67.1 degrees (ff_cold, reset) and CMFB 84.3 degrees (ss_cold, integration) at worst, each the worst of the
       three states.

Review of the noise revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by

   * - 10
     - A native regulator at V_GS = Vs = 0.35 V sits well above its
       threshold, so its gm/I is about 7 per volt, and its noise or its
       power misses.
     - high
     - Not built. Vs stays at the low-Vt regulator's weak-inversion V_GS.
     - noise: regulators 9.6 units at tt (noise bench of the noise branch).
       tone: power 8.35 mW at tt. loops at every corner.
   * - 11
     - The units run near 10 per volt, so strong degeneration is impossible
       in the stack.
     - high
     - No degeneration. Rin 500 ohm with 120 uA a side, Cs 27.5 pF and
       steering switches 1.5 times wider, the strongest knob of the plan.
       Three recorded attempts are in the design notes.
     - noise (noise_figure): 19.26 dB at tt, met. Units' headroom as in case 4.
   * - 12
     - Degenerated units pass a third of the regulator's gain to Vs, so the
       Gm's phase and the I/Q bandwidth mismatch miss the image budget.
     - medium
     - Dropped with the degeneration. The lower Rin still cuts the regulated
       loop's gain at 50 MHz from 9.6 to 7.4 at ss_hot, under the plan's 9,
       which the image rows absorb.
     - loops (gm_loop_stability): 77.3 degrees (ff_cold), with a loop gain at 50 MHz of 6.95 at ss_hot and 8.70 to 10.7 elsewhere, probed inside the extracted core. image: 38.6 dB at worst.
   * - 13
     - A native regulator moves Vs with load-current error, so the
       common-mode current into an integrator exceeds its 5 uA budget.
     - medium
     - Dropped with the native regulator. The returns and sinks both carry
       120 uA, and their difference stays between -0.47 and +0.18 uA at the
       four corners (operating points of the front end).
     - `make tone-cm` (recorded runs), walk at eight seeds.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by

   * - 14
     - startup never compared the final common mode with Vcm, so outputs
       stuck at a rail passed.
     - medium
     - A point counts as unsettled while the common mode is more than 10 mV
       from its final value or more than 20 mV from Vcm, over a 3.2 us run.
       Reading it showed the common mode 17 mV off Vcm at ss_cold and 25 mV
       at fs, 1.62 V, 85 C, so the CMFB reference is now a replica of one OTA
       half. The planted fault keepers_missing must fail this row.
     - startup: 400 ns (ss_hot), with the common mode within 6.2 mV of Vcm at every locked corner (1 ns step; 410 ns and 8.7 mV with the 0.2 ns step of f13c143). Crossed corners (doc/crossed_corners.rst).
       keepers_missing: not caught. The CI run of f13c143 caught it at ff_cold only (2200 ns, 19.0 mV off Vcm with 4.3 mV of ripple), but that came from the 0.2 ns step: with 0.05, 0.1, 0.5 and 1 ns it sits 9.9 to 14.6 mV off and passes (design notes). It is a listed miss, and ota_compensation_missing, caught by integrator_stability, is the circuit fault that a short bench catches.
   * - 15
     - loops started the margins at 180 degrees and dropped a state with no
       crossing, so the row passed when every state failed.
     - medium
     - One include finds the first unity-gain fall and gives -1000 degrees
       when there is none. The loops bench and its test case run the same
       lines.
     - loops, and tests/test_loop_probe.py with a known two-pole loop and
       three loops without a fall.
   * - 16
     - The integrating side's reset decode was RD and a delayed RST, so with
       RST 300 ps ahead of RD its reset gates turned on.
     - medium
     - RD and RST pass a 51 kohm and 100 fF filter before they reset both
       integrators, so the order of the two edges does not matter.
     - `make driver` at tt and ff_cold (recorded runs): 0.55 and 0.56 mV on
       the integrating side's reset gates with RST 300 ps ahead, against
       1612 and 1953 mV before.
   * - 17
     - Samples were counted after one reset window from a helper's operating
       point, but from discharged capacitors the CMFB of the first circuit
       needed up to 457 ns.
     - low
     - The README states the power-up wait (RD and RST held 600 ns after the
       supply is up). It covers the CMFB after a 1 us ramp in the
       one-integrator startup bench, not after a 20 ns ramp at ss, 1.98 V,
       -40 C.
     - `make tone-powerup` (recorded runs): 9.862 dB, 0.028 % and 8.35 mW at tt, equal to the plain tone within 0.001 dB.
   * - 18
     - The kit's standard-cell netlists carry no junction areas.
     - medium
     - signoff sim keeps the kit netlists although parasitics = "c" is
       accepted, which stands as a tool item. `make driver-drawn` reruns the
       driver bench with every cell extracted from its layout.
     - Recorded runs at ss_cold and ff_cold. The return gates break 26 ps
       before they make at ss_cold there, an open item.
   * - 19
     - At a 1 ns step limit the samples carry 0.3 to 0.7 % of time-step
       error, of the order of the margins.
     - medium
     - Every whole-circuit figure at tt was compared with a 0.2 ns step. The
       1 ns step keeps every figure within a tenth of its margin, with image
       rejection closest (0.094 of its margin), so the benches keep 1 ns.
     - Recorded runs: first on the leaner driver that was later dropped, then on the circuit of the CI run of 6fc781b, where every figure stays within a tenth of its margin (image rejection closest, 0.040 of it).
   * - 20
     - CI took 72 minutes and about 500 CPU-minutes against a 120-minute
       cut-off that a 2-core machine would pass.
     - high
     - KLU in the transients and loop sweeps (identical figures, about half
       the CPU). A leaner tap driver saved only 15 % and raised the tap
       error, so it was dropped. The loop sweeps hold the switch gates at
       the driver's static levels (3.7 times less CPU, margins within 0.01
       degrees), startup takes a 1 ns step (30 % less, closer to a 0.1 ns
       reference than 0.2 ns) and the long-resistor fault fails the noise
       row, which runs once. The drawn core uses wide fingers, 45
       transistors a core against 81 in its first layout.
     - Met in the CI run of 065d21d: 175.3 minutes summed over the 65 runs of both configurations and 25 minutes on 8 cores, against 180 and 30 (run times), with the extracted core in every whole-circuit run. The CI run of 2b23770, with the same figures, summed to 173.3 minutes, and those of 57dbe42 and 6be9526, whose layout differed only in where two resistors stood, to 174.2 and 162.8, so the margin is 3 to 10 %. The CI run of 6fc781b, with the schematic core, had 170.8 and 23 minutes, and the CI run of f13c143 had 356 and 51 minutes on a machine that ran the unchanged benches 1.5 to 2.2 times slower, where these runs would sum to near 300 (design notes, Cost of sign-off, second round).

Review of the drawn core and its revision
-----------------------------------------

The drawn core was reviewed by reading the landed circuit and by simulating
the case that looked weakest, and the plan's revision was reviewed once more.
Rows 21 to 28 come from the first of these reviews and rows 29 to 33 from the
second. Where the part is not built yet, the row names the item of
signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by

   * - 21
     - The tap-error row ran its seeds at tt alone. At ss_cold the equal
       switches held the 4-unit drain about 50 mV below the 1-unit drain, and
       the whole-circuit walk read 0.93 to 1.91 % over 8 seeds, 0.09 points
       inside the limit.
     - high
     - Equal current density: each part passes through one 6 um switch per
       unit, 56 equal switches a channel, each its own instance with its own
       mismatch draw. The 4-unit part gates are a22o_4 and the 1-unit gates
       a22o_1. The core's row runs 8 seeds at 1.62 V at every locked corner.
     - gemtap_core tap_error in CI: 0.60, 0.76, 0.51 and
       0.76 % at tt, ss_cold, ss_hot and ff_cold (CI run of 6133868), against
       0.77, 1.60, 0.97 and 0.87 % before. `make walk-ss-cold` (recorded
       runs): the worst of 8 seeds
       read 1.91 % before and 1.01 % after with the same deck, and 0.98 % with
       the walk in one transient. The row at tt reads 0.73 % (CI run of
       6133868).
   * - 22
     - The sign-off ran at 175 of its 180 CPU-minutes, with retime, the
       model and the logic still to come.
     - high
     - alias in one transient (about 10 % less CPU), walk in one transient
       with a discarded window at the DC step (about 3 % fewer iterations).
       A 6-sample image fit was tried and not used (row 33). retime and
       d_cosim cost more than planned (+47 to +62 % and about +130 % a run,
       design notes), so the sequencer runs in the tone and modes benches
       only. The model bench compares with a short tone (reset window, one
       window and its readout) and costs 13.7 CPU-minutes with its
       fault rerun (CI run of 4e00e17).
     - CI runs of 6133868 and 9091817: 74.1 and 88.6 CPU-minutes, 10 and 13
       minutes on 8 cores, with the same circuit and figures (README run
       times, and the run-time notes). The benches that did not change ran 1.9 to 2.6 times
       faster than in the CI run of 065d21d, so most of the fall from 175
       minutes is the host, not the work (run times, Third round)
   * - 23
     - The image fit took the nearest of +/-90 degrees, so a pair with Q
       ahead of I passed. noise_weight.py never checked that its states
       differ. Storage cells ahead of tap_driver would leave the DC benches'
       states undefined.
     - high
     - image_fit.py fails unless Q lags I (+89.94 degrees at tt after the
       5 ns offset is removed). scripts/tone_sideband.py fails the tone run
       unless the pair's angle is within 30 degrees of the angle that the
       bench's own timing gives (-30 degrees). noise_weight.py fails when two
       codes' gains agree within 1 % at every in-band frequency. retime is
       its own leaf, in gemtap ahead of iq_pair, and the noise and loops
       benches simulate channels without it. Sources that drive retime change
       on the launching edge, half a clock from the capturing edge.
     - tests/test_image_fit.py, tests/test_tone_sideband.py and
       tests/test_noise_weight.py, each with a reversed or repeated case.
       tone at every corner: -30.7 to -23.6 degrees against the
       expected -30 degrees (CI run of 6133868).
   * - 24
     - A Gm block simulation with one core on the source reads 0.72 dB high,
       and model_agreement cannot see the input-resistor fault.
     - medium
     - The model bench's Gm block is an .ac of both channels on the 100 ohm
       source, and the bench prints the model's own gain_db and gm_ms. A row
       of the project's own (model_gain_typical, 7 to 13 dB at tt) holds the
       model's gain, and the input-resistor fault reruns it.
     - model bench: 1.606 mS at 50 MHz and a model gain of 9.71 dB at
       tt; under the fault 5.16 dB, caught (CI run of 4e00e17).
   * - 25
     - In d_cosim the sequencer draws no supply current, so the power row
       cannot see it.
     - low
     - scripts/flow.sh prints the routed sequencer's power at tt and 1.8 V
       with the logic bench's activity: 0.265 mW. With the tone's power at
       tt (8.42 mW, CI run of f1bb0fc) the IP draws about 8.69 mW against 9 mW
       (README, Results).
     - flow bench.
   * - 26
     - On a fresh clone `make tone` found no layout, because only `make
       split` and `make check` built it.
     - high
     - Every bench and recorded target depends on `make layout`.
     - `make tone` and `make check` on a fresh clone with an empty HOME
       (commit 9c76be1:
       `make tone` in 60 s and `make check` in 621 s, both exit 0).
   * - 27
     - A user had no control sequence to follow, and figures disagreed
       between documents.
     - medium
     - The README gives the control sequence, the tap table, the sampling
       instant and the power-up wait, each figure once with its run, and the
       datasheet (doc/datasheet.rst) adds the pins, operating conditions,
       timing diagram, results per corner and the test procedure.
     - README, Control sequence; the datasheet.
   * - 28
     - The I and Q cores are one cell placed twice, so a gradient would set
       their gain ratio.
     - low
     - Not built. The matched pair comes once every row of the
       specification is built (iq_core_pair in signoff/pending).
     - image on the drawn pair, when built.
   * - 29
     - Make-before-break was nearly spent (10.3 ps at tt, 0.9 ps at
       ff_cold), and wider switches would load the part gates more.
     - high
     - The cure keeps the total switch width near today's (42 um of gate a
       path against 36 um) and the gate cells follow their loads. The driver
       bench reads 26.8, 29.9, 44.2 and 2.6 ps at tt, ss_cold, ss_hot and
       ff_cold, against 10.8, 22.9, 18.6 and 1.5 ps before. Every retime
       output is loaded as one inv_4 input, so SEL and the tap bits leave
       together, and with retime the I part gates read 25.2, 28.2, 43.6 and
       1.2 ps (the Q gates 25.3, 25.3, 43.7 and 1.2 ps).
     - `make driver` at the four locked corners, before and after retime
       (recorded runs).
   * - 30
     - RD and RST cannot bypass retime, and one extra inverter on the Q side
       is 30 to 90 ps.
     - medium
     - All six bits of each channel pass retime, whose flip-flops take one
       complementary clock pair with two stages on each side. The Q gates
       follow the I gates by 5 ns within -3.9, +5.6, -8.5 and +6.3 ps at tt,
       ss_cold, ss_hot and ff_cold. The image rows run with retime.
     - driver bench at four corners (recorded runs); image rows.
   * - 31
     - The ports table let the I controls change on the rising edge that
       retime will use, and a logic fault that launches Q on the rising edge
       would change no row.
     - medium
     - The README's ports table gives today's launch edges for source-driven
       controls. The logic fault (tests/faults/sequencer_q_next_tap.patch)
       decodes the Q controls from the next slot, as the I controls are, so
       Q moves a whole clock early and leads I by half a clock.
     - The sequencer bench: 0 failures on the RTL and 327 under the fault,
       which signoff's fault run catches at sequencer_bench.
   * - 32
     - The cost plan did not close on its own numbers.
     - high
     - The savings tried are measured side by side and recorded, with those
       not used (row 22, and run times). retime runs in the tone, image, walk
       and modes benches, and alias and settle keep sources written from the
       RTL. The sequencer itself runs only in the tone and modes benches,
       because d_cosim adds about half to a run.
     - README run times from the CI run of f1bb0fc: 91.6 CPU-minutes, 14
       minutes on 8 cores. With the model, the CI run of 4e00e17 summed to
       175.3 minutes in 25 minutes on a host about twice as slow, of which
       the model bench and its fault took 13.7 (run times, Model).
   * - 33
     - With fewer than 8 samples the A/B offset and gain differences leak
       into the fitted imbalance, and one seed bounds nothing.
     - medium
     - The fit has an offset for each integrator. Refitting the 16 seed and
       temperature cases of one run on their first 6 samples moved the image
       rejection by -3.1 to +21.8 dB, and
       the worst case from 38.63 to 37.13 dB, more than a tenth of the 8.6 dB margin, so the
       bench keeps 8 samples.
     - image; recorded comparison (run times, Third round).
