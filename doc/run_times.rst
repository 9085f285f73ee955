Run times
=========

Each run of `signoff run` is one ngspice thread, and its time is taken as
the wall time from its deck being written to its last log (scripts/bench_times.py,
which makes the README's table). With every core busy that is the run's CPU
time plus any wait. The runs must sum to 180 CPU-minutes or less, so that CI
takes about 30 minutes on 8 cores and stays inside its 120 minutes on a
machine with 2.

Most of a whole-circuit run is device evaluation and the KLU solve on about
6,000 equations. The two tap drivers hold 844 of the circuit's transistors,
because every finger of a kit cell is a device of its own, and the control
edges every 5 ns set most of the time points. The image, walk, alias and
tone benches, whose runs the locked rows fix, take most of the sum.

How the sum moves
-----------------

A run's time on these machines depends on what else runs on the host as
much as on the work. In one signoff run the tone at tt took 81 s with one
other run beside it and 213 s among eight, and the same tone deck read 63 s
and 98 s in two runs of its own on an otherwise idle machine. So a change's
cost is measured side by side on one machine, by ngspice's own iteration
count and CPU time where it matters, and two CI sums are compared only with
that in mind.

==================  ===========  ==================================================
CI run              CPU-minutes  Circuit
==================  ===========  ==================================================
f13c143             356          schematic core, before the KLU and loop savings
6fc781b             170.8        schematic core
57dbe42             174.2        first drawn core
6be9526             162.8        the same layout, script refactored
2b23770             173.3        sink resistors side by side
065d21d             175.3        the same circuit
6133868             74.1         one switch per unit, alias and walk in one transient
9091817             88.6         the same circuit, about 40 minutes later
==================  ===========  ==================================================

Third round
-----------

The cure of the tap error adds 32 switches and 32 kit-cell transistors to
each channel. Side by side on an idle machine, the tone deck at tt took
63.0 s against 56.3 s (27645 iterations against 26421), about 9 to 12 % more
in every whole-circuit run. The attempts below were each run side by side
with their base.

- alias in one transient, with a discarded window at each tone change: 10.5
  % less CPU over the three corners before the cure (809 s against 904 s).
  At ss_cold the new deck on the cured circuit took 12.6 % fewer iterations
  (67295 against 76990) and 10 % less CPU (133 s against 148 s) than the old
  deck on the circuit before the cure. The
  rejection moves by 0.11 dB at most, against a tenth of the 11.8 dB margin.
  Kept.
- walk in one transient, with a discarded window at the DC step: 3.4 %
  fewer iterations (60472 against 62604) at tt, seed 1. The tap error moves
  by 0.016 points at tt (seeds 1 and 2) and 0.031 points at ss_cold (8
  seeds), against a tenth of the margin (0.08 points). Kept.
- image with 6 samples and an offset for each integrator: 21 % fewer time
  points (6616 against 8385). Refitting the first 6 samples of the 16 seed
  and temperature cases of one run (commit 9667775) moved the image
  rejection by -3.1 to +21.8 dB, and the worst case from 38.63 to 37.13 dB,
  because the A/B gain difference is not orthogonal to the tone over 6
  samples. 7 samples moved it by up to -1.6 dB. Both are more than a tenth
  of the 8.6 dB margin, so the bench keeps 8 samples. Not used.
- bypass = 1: the tone at tt took more CPU (70.9 s against 63.0 s) and its
  pair spread read 1.01 % against 0.037 %, over the row's 1 %. Not used.
- Gear integration in place of the trapezoidal rule: 7949 time points
  against 5910 and the gain 0.07 dB lower. Not used.
- Copies of one path as one instance with m = 4 or 2 (and mult for their
  mismatch): no saving in one pair of tone runs at tt (89 s against 65 s for
  the separate instances, side by side), so each switch stays an instance of
  its own. Not used.

The CI run of 6133868 sums to 74.1 minutes over 89 runs (57 of the whole
circuit, 32 of the core alone) and took 10 minutes on 8 cores. The CI run
of 9091817, on the same circuit and benches about 40 minutes later, summed
to 88.6 minutes and took 13, with every figure the same, and the README's
table is that run. Most of the fall from 175 minutes is the host. The benches that did not change ran 1.9
to 2.6 times faster than in the CI run of 065d21d (settle 3.0 against 5.6
minutes, startup 2.1 against 4.6, noise 0.4 against 1.1), and image, whose
deck did not change and whose circuit costs about a tenth more, ran 2.1
times faster. On a host as busy as the one of 065d21d, the measured changes
(about +10 % a whole-circuit run for the cure, -10 % on alias and -3 % on
walk) would put this circuit near 185 minutes, over the 180 bar. The room
that the sequencer and the model need is therefore not there on such a host,
and the two tap drivers, which hold 844 of the transistors and about half of
a whole-circuit run's CPU, are where it would have to come from.

Fourth round
------------

The sequencer brings retime into the tone, image, walk and modes benches,
the sequencer itself through d_cosim into the tone and modes benches, and
the logic bench and the flow as two short commands. Each cost below was
measured side by side on one machine.

- retime, 176 transistors (13 % of the circuit): the tone at tt with the
  sequencer took 310 s against 210 s on iq_pair (+47 %), with 18560 time
  points against 15197 and 82780 iterations against 60161. Its flops and
  clock pair switch a few hundred picoseconds after each CLK edge. A walk
  deck cut to 400 ns took 2433 time points with the dummy loads as
  inverters, 2438 with them as MOS capacitors and 2467 with none, so the
  loads cost nothing and stay as drawn.
- d_cosim with ngspice's trtol of 1 for XSPICE devices: 2.3 to 2.6 times
  the time points of the same deck with sources (design notes, Sequencer in
  the circuit), whatever the bridge delays or the clock's origin. With
  xtrtol = 7 the tone at tt took 125 s against 85 s for the same deck with
  sources at the sequencer's launch edges (+47 %). So the sequencer runs in
  the tone (4 runs) and modes (1 run) benches, and image and walk (24 runs)
  drive retime from sources written from the RTL.
- The flow: 48 s of wall time and 61 CPU-seconds (scripts/flow.sh, two
  cores). The logic bench and reset test: under a second.
- The modes bench: one run of 1.85 us with the sequencer.

The first CI run with the sequencer (commit df4f1d6, trtol at 1) summed to
134.6 minutes over 93 runs without the tone at ss_hot, which signoff
stopped at 30 minutes (design notes, Tone at ss_hot never started). Image
took 61.0 minutes against 36.8 in the CI run of 9091817 and walk 30.9
against 24.5.

The next (commit 08e50b0, xtrtol = 7) summed to 96.9 minutes without the
same tone, which stalled again. The tone and modes benches then start from
discharged capacitors with no operating point and hold RST_N low for 600
ns, which adds 600 ns to their transients (1490 ns for the tone, 2445 ns
for modes). The CI run of f1bb0fc sums to 91.6 minutes over 93 runs and
took 14 minutes on 8 cores, with image at 39.3, walk 20.9, tone 12.1 and
modes 2.2 minutes. That is 3 minutes more than the CI run of 9091817 (88.6
minutes) for retime, the sequencer, the modes bench and the flow, but the
two runs were on hosts about 40 minutes and several changes apart, and the
side-by-side figures above put retime and d_cosim at +47 % on each run
that carries them.

Model
-----

The model bench runs at the four locked corners and once more under the
input-resistor fault. Each run is an .ac of both channels from a 3 us
pseudo-transient operating point, an 881 ns transient of both channels
with the test charges, the model in Icarus (under two seconds), and a 405
ns whole-circuit tone with retime. In the CI run of 4e00e17 the four runs
took 11.2 minutes and the fault's 2.5, and the tt run split into 26 s, 88 s
and 91 s for the three decks in a run of signoff sim beside three others.

That CI run summed to 175.3 minutes over 98 runs and took 25 minutes on 8
cores, against 85.4 minutes over 93 runs for the CI run of 87846e9. The
benches that did not change took 1.3 to 2.2 times as long (image 78.0
against 36.6 minutes, walk 35.9 against 20.8, tone 18.2 against 9.1), so
most of the rise is the host. Side by side on an idle machine after that CI
run, the tone at tt took 227 s on 87846e9 and 218 s on 4e00e17 (the figures
agree to every printed digit), where the CI run of 87846e9 had taken 110 s
for it with every core busy. The noise bench changed only by the wire
loads of the shared held channel (19.2656 against 19.2626 dB). A CI run on
two cores was not made.
