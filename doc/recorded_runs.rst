Recorded runs
=============

These runs are too long or too special for CI. Each has a make target, was
run once, and is recorded here with its figures, failures too. Runs made
before the Gm/splitter core was drawn simulate its schematic, and later ones
simulate it as extracted from its layout, as signoff sim does, with every
other block as its schematic. Runs marked with a commit were made on that
commit; the others name the circuit they ran on.

Power-up
--------

`make tone-powerup` runs the tone bench from a 1 us supply ramp with no CMFB
operating-point helper, holds RD and RST for ten windows (600 ns after the
ramp), and then runs the usual reset window and five windows.

Run at tt on commit e3e23aa, whose circuit is that of the CI run of f13c143,
against the plain tone bench of that CI run.

===============  =========  ==========  =======  ===============  ========
Run              i_mean     q_mean      gain_db  pair_spread_pct  power_mw
===============  =========  ==========  =======  ===============  ========
tone (CI)        0.28435    -0.12658    9.8623   0.02839          8.3477
tone_powerup     0.28434    -0.12654    9.8616   0.02775          8.3473
===============  =========  ==========  =======  ===============  ========

The samples after a supply ramp and 600 ns of reset agree with the helper's
operating point to 0.001 dB, so the stated power-up wait is enough for the
gain at tt. The startup bench, one integrator with its bias and driver after
a 1 us ramp, settles in 410 ns at ss_hot (CI run of f13c143; 400 ns with the
1 ns step of the CI run of 6fc781b), the longest of the locked corners. That
figure is not the whole IP's (datasheet, Operating conditions).

Source common mode
------------------

`make tone-cm` drives the centre of the 100 ohm source 5 mV above the Gm
source node (found from an operating point of the same run), so the source no
longer floats.

Run at tt on commit e3e23aa, whose circuit is that of the CI run of f13c143.
The operating point put Vs at 0.52395 V, so the source's centre sat at
0.52895 V.

===============  =======  ===============  ========  ===================
Run              gain_db  pair_spread_pct  power_mw  Common-mode current
===============  =======  ===============  ========  ===================
tone (CI)        9.8623   0.02839          8.3477    none (floating)
tone_cm          9.8367   0.00908          8.3595    32.4 uA
===============  =======  ===============  ========  ===================

The 32.4 uA from the centre is about 8 uA a side, over the 5 uA budget that
the plan gives one side, so a source that is 5 mV off Vs uses more than the
whole budget with the 500 ohm input resistors. The samples still hold the
pair within 0.03 dB. By the plan's arithmetic, 8 uA ramps an integrator's
input common mode by about 45 mV over a window on 27.5 pF, which its reset
clears, so the case passes near the edge of its headroom. The floating source
stays a requirement.

The deck was run again on commit 3400a5b, with the extracted core and one
switch per unit, after it was made to read the source nodes' mean at the
input pins (design notes). Vs read 0.52405 V, and against the tone of the CI
run of 6133868 (9.838 dB, 0.037 %, 8.364 mW) it gave 9.818 dB, 0.048 % and
8.375 mW with 32.5 uA from the centre.

Clock duty cycle
----------------

`make image-duty49` runs the image bench with a 49/51 clock, so the falling
edge and the Q controls come 100 ps early, at tt, 1.62 V and -40 C for the
first two seeds (the fewest that signoff sim takes).

These runs were made on the first circuit's front end (1 kohm input
resistors, commit afbce68), before the noise revision, and were not repeated
on the present circuit.

=====  ==================  ===================
Seed   50 % clock (dB)     49/51 clock (dB)
=====  ==================  ===================
1      56.25               35.44
2      48.57               34.48
=====  ==================  ===================

The phase error moved from -0.13 and -0.32 degrees to -1.93 and -2.14
degrees, so 100 ps of duty error cost about 1.8 degrees, which matches the
0.031 rad of the plan. The row's 30 dB still holds at both seeds, but the
40 dB stretch goal does not, which is why the clock's duty cycle is a
stated requirement.

Tap error at ss_cold
--------------------

`make walk-ss-cold` runs the whole-circuit walk at ss_cold (1.62 V, -40 C)
for the tap-error row's 8 seeds, on the extracted core. The row itself runs
at tt, and ss_cold is where the part drains differ most. Before the cure the
circuit was that of commit 9667775 (24 equal switches). After it the circuit
is that of commit 842cfc9 (one switch per unit), first with the same walk
deck, which runs the two polarities as two transients, and then on commit
3400a5b with the walk in one transient. The level of code 3 is in eighths of
the I channel's own +7/8 level, and -1 is ideal.

======  ==========  ========  ==========  ========  ==============
Seed    Before (%)  Code 3 I  After (%)   Code 3 I  One transient
                                                    (%)
======  ==========  ========  ==========  ========  ==============
1       0.940       -0.936    0.542       -1.014    0.536
2       1.490       -0.976    0.731       -1.038    0.729
3       1.121       -0.929    0.514       -0.996    0.511
4       1.497       -0.970    0.671       -1.028    0.665
5       1.914       -0.876    1.010       -0.938    0.979
6       1.308       -0.916    0.518       -0.981    0.529
7       1.299       -0.922    0.761       -0.985    0.786
8       0.930       -0.942    0.662       -0.994    0.688
======  ==========  ========  ==========  ========  ==============

Before the cure the +/-1/8 levels were pulled in at every seed, and the
worst seed read 1.91 %, 0.09 points inside the specification's 2 %. With one
switch per unit the worst seed reads 1.01 %, and the I channel's code-3 level
spans -0.94 to -1.04 of an eighth over the seeds, against -0.88 to -0.98
before. The walk in one transient, with a discarded window at the DC step,
reads 0.51 to 0.98 % and differs from the two-transient deck by 0.031 points
at most (seed 5), under a tenth of the 0.99 points of margin.

Tap driver
----------

`make driver` runs one tap_driver with its real loads (steer, the front end
and the readout and reset gate loads) through the normal tap sequence, with
RST 300 ps ahead of RD at one window edge and 300 ps behind at the next. It
prints the make-before-break overlap of every part and return gate (worst as
overlap_ps and return_overlap_ps), the lowest part-drain voltage against its
settled value (dip_mv), the largest excursion of the integrating side's reset
gates (glitch_lead_mv, glitch_lag_mv) and the time from the idle side's
readout PMOS gate passing mid-rail to its reset gate doing so (idle_gap).
`make driver-drawn` reruns the same deck with every kit cell as signoff
extract writes it from the cell's layout, because signoff sim keeps the
kit's netlists.

These runs were made on commit d5b07b5, whose driver bench circuit (bias,
gm_splitter, steer, tap_driver and the readout loads) is that of the CI run of
f13c143. Overlaps and gaps are in ps, the dip and glitches in mV.

=================  =======  ======  =====  ============  ============
Run                Overlap  Return  Dip    Glitch        Idle gap
                                           lead / lag    lead / lag
=================  =======  ======  =====  ============  ============
tt                 10.3     38.4    97.2   0.55 / 0.49   393 / 392
ff_cold            0.9      52.0    103.7  0.56 / 0.49   269 / 269
ss_cold            22.6     4.0     80.1   0.30 / 0.26   743 / 741
ff_cold, drawn     19.2     49.4    89.0   0.37 / 0.37   313 / 312
ss_cold, drawn     86.0     -26.1   69.6   0.23 / 0.26   843 / 836
=================  =======  ======  =====  ============  ============

Every part gate makes before it breaks at every corner run. With the cells
as drawn, the PMOS return gates break 26 ps before they make at ss_cold,
which is an open item.

The driver before the reset filter read 1612 mV (tt) and 1953 mV (ff_cold)
on the integrating side's reset gates with RST 300 ps ahead, and its idle
side turned reset on 935 ps before its readout was off.

The cure of the tap error puts twice the gate load on the 4-unit part's
gates and half on the 1-unit part's, so the driver bench was run again at
the four locked corners with the kit's netlists. Before is commit c8fb164
(24 equal switches, a22o_2 part gates, with the bench repaired for the
extracted core and the injected charge added), after is commit 2f5a271 (one
switch per unit, a22o_4 and a22o_1 part gates, inv_1 late stages on SEL and
TAP2). The charges are the worst at tap changes and at SEL changes, summed
over the four integrator inputs (common mode) and taken between the two
inputs of one integrator (difference), in fC.

=================  =======  ======  =====  ============  ===========  ===========
Run                Overlap  Return  Dip    Glitch        Tap charge   SEL charge
                                           lead / lag    cm / diff    cm / diff
=================  =======  ======  =====  ============  ===========  ===========
tt, before         10.8     38.4    85.1   0.55 / 0.49   0.87 / 0.14  0.85 / 0.10
tt, after          26.8     127.5   84.4   0.55 / 0.49   0.69 / 0.50  0.09 / 0.24
ss_cold, before    22.9     4.0     74.1   0.30 / 0.26   0.33 / 0.30  0.67 / 0.09
ss_cold, after     29.9     145.6   74.1   0.30 / 0.26   0.38 / 0.41  0.17 / 0.22
ss_hot, before     18.6     38.3    81.2   0.42 / 0.40   0.26 / 0.19  0.70 / 0.08
ss_hot, after      44.2     173.2   75.5   0.42 / 0.39   0.66 / 0.43  0.16 / 0.26
ff_cold, before    1.5      52.0    88.4   0.56 / 0.49   2.05 / 0.43  2.03 / 0.25
ff_cold, after     2.6      114.0   100.1  0.56 / 0.49   2.15 / 0.70  2.37 / 0.08
=================  =======  ======  =====  ============  ===========  ===========

Make-before-break holds at the four corners, with 2.6 ps at ff_cold the
closest. The idle gaps did not move (393, 743, 626 and 269 ps). The charge
between an integrator's inputs at a tap change rises to 0.41 to 0.70 fC,
about 25 uV on 27.5 pF at each change. A walk window holds one code, so the
levels see such a charge only at the window's edges, and in normal operation
it repeats in every window as part of the output offset. The drawn-cell runs
(`make driver-drawn`) were repeated after the cure on commit 7760963, at the
two corners where they ran before:

=================  =======  ======  =====  ============  ============
Run                Overlap  Return  Dip    Glitch        Idle gap
                                           lead / lag    lead / lag
=================  =======  ======  =====  ============  ============
ss_cold, drawn     94.0     188.5   67.0   0.22 / 0.25   843 / 844
ff_cold, drawn     24.3     140.4   78.4   0.37 / 0.36   313 / 312
=================  =======  ======  =====  ============  ============

The return gates now make 188.5 ps before they break at ss_cold with the
drawn cells, where they broke 26.1 ps early before the cure. The late copies
of SEL and TAP2 that turn them off now come from inv_1 stages, which we take
to be the cause, but no run has separated it from the other changes.

The driver bench was also run at the eight crossings of recorded/crossed.toml
on commit 7760963 (`signoff sim recorded/crossed.toml driver`), with the kit
netlists. The other crossed benches were not rerun after the cure.

=====================  =======  ======  =====
Crossing               Overlap  Return  Dip
=====================  =======  ======  =====
ss_cold_rclow          29.9     145.5   74.4
ff_hot_lowvdd_rchigh   8.2      135.6   84.2
ff_hot_lowvdd_rclow    8.2      135.5   84.6
sf_cold                -17.0    103.1   122.8
sf_hot                 11.3     146.6   95.9
fs_cold                41.8     152.0   55.4
fs_hot                 47.5     100.0   58.7
ss_cold_highvdd        26.6     107.9   92.2
=====================  =======  ======  =====

The return gates make first at every crossing, where before the cure they
broke up to 21.6 ps early. The part gates lose make-before-break at sf_cold
by 17.0 ps (5.3 ps before the cure), with a part-drain dip of 123 mV, which
stands as an open item (driver_overlap in signoff/pending). At that crossing
the whole circuit, with no mismatch draw, reads 10.03 dB of gain, 0.042 % of
pair spread, 0.066 % of settling error and 0.12 % of tap error in walk mode
(`signoff sim recorded/crossed.toml tone settle walk --corner sf_cold
--samples 0`, commit 443350f), each within its row.

Tap driver behind retime
------------------------

With retime in gemtap, `make driver` runs the sequencer in d_cosim into
retime and two tap drivers, each with its own core, steer and gate loads, so
the I and Q figures come from the same run. The sequencer sets RD and RST, so
they leave retime on the same edge, and the bench no longer puts RST 300 ps
ahead of RD or behind it. Every one of the 33 tap changes on each side was
found in its 5 ns window, the first I gate edge at 160.5 to 160.9 ns, so the
reset window of the RTL ends at 160 ns as the stimulus's did. The Q figures
carry _q, and the skew is each Q part-gate and SEL edge at mid-rail less its
I edge and 5 ns, the worst of the rising and of the falling edges with its
sign (positive for a Q edge late).

Before is the source-driven bench of commit cb8a442 and after is commit
d51c6b3, both run with `signoff sim recorded/cases.toml driver --corner C`
at the four locked corners, with the kit's netlists. Overlaps, gaps and the
release of the start-up reset (rsta falling after 160 ns) are in ps, the
dip and glitches in mV and the charges in fC.

=================  =======  ======  =====  ===========  =========  ===========  ===========  =======
Run                Overlap  Return  Dip    Glitch       Idle gap   Tap charge   SEL charge   Release
                                           lead / lag   lead/lag   cm / diff    cm / diff
=================  =======  ======  =====  ===========  =========  ===========  ===========  =======
tt, before         26.8     127.5   84.4   0.55 / 0.49  393 / 392  0.69 / 0.50  0.09 / 0.24  337
tt, after          25.2     133.4   84.9   0.44 / 0.44  393 / 393  0.98 / 0.47  0.70 / 0.25  555
ss_cold, before    29.9     145.6   74.1   0.30 / 0.26  743 / 741  0.38 / 0.41  0.17 / 0.22  467
ss_cold, after     28.2     163.0   74.6   0.26 / 0.26  742 / 742  1.40 / 0.50  2.12 / 0.28  783
ss_hot, before     44.2     173.2   75.5   0.42 / 0.39  626 / 624  0.66 / 0.43  0.16 / 0.26  454
ss_hot, after      43.6     182.3   75.8   0.39 / 0.40  625 / 625  0.98 / 0.44  0.65 / 0.27  767
ff_cold, before    2.6      114.0   100.1  0.56 / 0.49  269 / 269  2.15 / 0.70  2.37 / 0.08  275
ff_cold, after     1.2      121.1   101.5  0.48 / 0.46  269 / 269  1.69 / 0.66  0.94 / 0.11  432
=================  =======  ======  =====  ===========  =========  ===========  ===========  =======

The Q side of the same runs:

=======  =======  ======  =====  ===========  =========  ===========  ===========  =======
Corner   Overlap  Return  Dip    Glitch       Idle gap   Tap charge   SEL charge   Release
                                 lead / lag   lead/lag   cm / diff    cm / diff
=======  =======  ======  =====  ===========  =========  ===========  ===========  =======
tt       25.3     133.8   84.8   0.43 / 0.44  393 / 393  0.96 / 0.47  0.82 / 0.27  557
ss_cold  25.3     165.0   74.7   0.24 / 0.24  742 / 742  2.23 / 0.51  1.11 / 0.28  787
ss_hot   43.7     180.3   75.8   0.38 / 0.39  625 / 625  0.71 / 0.45  0.27 / 0.27  765
ff_cold  1.2      122.9   102.8  0.48 / 0.48  269 / 269  1.91 / 0.66  0.12 / 0.16  436
=======  =======  ======  =====  ===========  =========  ===========  ===========  =======

The Q gates' skew, in ps:

=======  ====================  ====================  ================  ===========
Corner   Rising                Falling               SEL alone         iq_skew_ps
         (iq_skew_rise_ps)     (iq_skew_fall_ps)     (iq_skew_sel_ps)
=======  ====================  ====================  ================  ===========
tt       -3.3                  -3.9                  1.0               -3.9
ss_cold  5.3                   5.6                   4.8               5.6
ss_hot   -7.4                  -8.5                  -5.1              -8.5
ff_cold  5.4                   6.3                   5.1               6.3
=======  ====================  ====================  ================  ===========

Make-before-break holds on both sides at the four corners. The I part gates
lose 0.6 to 1.7 ps and keep 1.2 ps at ff_cold, at the window edge that set
the 2.6 ps before (S4A on against C4B off). The Q part gates read the same
but at ss_cold, where they keep 25.3 ps against 28.2 ps. The returns gain 6
to 19 ps. The dips move by 2.7 mV at most, the glitches fall by up to
0.12 mV and the idle gaps move by 2 ps at most. The charge between an
integrator's inputs moves by 0.1 fC at most. The common-mode charge moves
more: 0.7 to 2.2 fC at a tap change against 0.4 to 2.2 fC before (2.2 fC
on the Q side at ss_cold against 0.38 fC), and 0.1 to 2.1 fC at a SEL change
against 0.09 to 2.4 fC. We have not found the cause, and it reaches both
integrators alike. The start-up reset is released 160 to 320 ps later, which
is retime's delay from the clock edge. The Q gates follow the I gates by 5 ns
within -8.5 to +6.3 ps, under the 20 ps that costs 0.006 rad of the image
budget.

A run took 202 s at tt and 214 to 254 s at the other corners, against 49 to
59 s before, since the bench now holds two drivers, two cores, retime and the
sequencer.

Time step
---------

Each whole-circuit figure at tt was compared between the benches' 1 ns step
limit and a 0.2 ns one. These runs used the leaner tap driver that was later
dropped (design notes) and the first circuit's front end, at seed 1 where a
row has seeds. The share is the change divided by the figure's margin at
0.2 ns.

=================  ========  ========  =======  =====
Figure             0.2 ns    1 ns      Margin   Share
=================  ========  ========  =======  =====
gain_db            9.7767    9.7468    2.777    0.011
pair_spread_pct    0.1178    0.1109    0.882    0.008
power_mw           7.8345    7.8345    1.165    0.000
irr_db             53.83     51.60     23.83    0.094
rejection_db       36.53     36.70     11.53    0.015
tap_error_pct      2.274     2.242     -0.274   n/a
error_pct          0.02595   0.02752   0.0741   0.021
=================  ========  ========  =======  =====

The 1 ns step holds every figure within a tenth of its margin except the tap
error, which that driver missed at both steps (it moved by 0.03 points). A
2 ns step was not run, because image rejection already uses 94 % of its tenth.

The same comparison was run again on the circuit of the CI run of 6fc781b,
each deck as signoff sim wrote it and rerun with ngspice with only the step
limit changed: tone, alias and settle at tt, image at its worst seed (tt,
1.62 V, -40 C, sample 2) and walk at tt, 1.62 V, seed 1.

=================  ========  ========  =======  =====
Figure             0.2 ns    1 ns      Margin   Share
=================  ========  ========  =======  =====
gain_db            9.8982    9.8623    2.898    0.012
pair_spread_pct    0.02255   0.02839   0.977    0.006
power_mw           8.3477    8.3477    0.652    0.000
irr_db             38.71     39.06     8.71     0.040
rejection_db       37.20     37.34     12.20    0.012
tap_error_pct      0.6701    0.6691    1.330    0.001
error_pct          0.02898   0.03047   0.0710   0.021
=================  ========  ========  =======  =====

The 1 ns step keeps every figure within a tenth of its margin. A 0.2 ns step
cost 1.3 to 1.4 times the CPU of the tone and walk decks, since the control
edges set most time points. A looser truncation-error tolerance (trtol = 14)
moved the image figure of that seed to 43.1 dB, and a 3 ns or 5 ns step
limit in the walk (2 ns in the tone) left the time points almost as they
were, so neither is used
(design notes, Cost of sign-off, second round).

The alias and walk decks in one transient were checked the same way on the
circuit of the CI run of 6133868, each deck as signoff wrote it for that run
and rerun with the step limit at 0.2 ns: alias at ss_cold read 36.29 dB
against 36.45 dB (0.014 of its margin) and walk at tt, 1.62 V, seed 1 read
0.3982 % against 0.3979 % (0.0002 of its margin).

Solver and cost
---------------

- KLU against the default solver, tone at tt: every printed figure equal to
  10 digits and 1.92 times less CPU (first circuit). The loops bench at tt:
  the same margins and 120 s against 229 s (two runs in turn on this
  machine).
- ngspice's own accounting of the tone deck at tt (first circuit, KLU): 253 s,
  of which 50 s expanding and parsing the netlist, 161 s evaluating devices
  and 30 s in the solver, over 5781 time points and 26205 iterations. With
  bypass = 1 the evaluation took 132 s, but the gain moved from 9.9205 to
  9.9309 dB, so bypass is not used.
- The leaner tap driver (276 transistors against 382) took 223 s against
  263 s for the tone at tt, both runs at once.

Crossed corners
---------------

The crossings of process, supply, temperature and passives are recorded in
doc/crossed_corners.rst, made by `make crossed`.

Model records
-------------

`make model-records` runs the model bench's block simulations at the four
locked corners and sweeps the model from 30 to 70 MHz in 312.5 kHz steps,
and `make model-image` does the same at the image row's 8 seeds, 1.62 V and
both temperature ends. Each tone is run at two phases 90 degrees apart, on
windows 1 and 2 (integrators A and B), less a run with no input. Both were
run on commit 8fbeb5a, with the core extracted. The datasheet's response
plot (doc/fir_response.png, `make fir-plot`) draws the first, with the
transistor points of the CI run of 4e00e17.

========  ===========  ==================  =====================
Corner    Gain (dB)    Alias at 65.625     Worst in stop band
========  ===========  ==================  =====================
tt        9.712        38.32 dB            25.13 dB at 30.94 MHz
ss_cold   8.116        38.23 dB            25.17 dB at 30.94 MHz
ss_hot    7.362        38.41 dB            25.04 dB at 30.94 MHz
ff_cold   12.061       38.22 dB            25.20 dB at 30.94 MHz
========  ===========  ==================  =====================

The alias bench of the CI run of 4e00e17 reads 36.45, 36.56 and 36.89 dB at
ss_cold, ss_hot and ff_cold, so the model reads 1.3 to 1.9 dB more
rejection. Its taps switch exactly at the clock edges. The stop band is
taken outside the Hann window's main lobe (50 +/- 12.5 MHz), and its worst
point, the sidelobe near 31 MHz, is not a row of the specification.

Image rejection of the model at each seed, worst within 50 MHz +/- 781 kHz
and over the whole baseband (50 +/- 3.125 MHz), against the image bench at
the same seed (CI run of 4e00e17):

=====  ====  ============  ============  ===========
Temp   Seed  Model, band   Model, base   Image bench
=====  ====  ============  ============  ===========
-40 C  1     57.95         57.95         41.31
-40 C  2     50.71         50.71         44.25
-40 C  3     61.61         61.61         53.31
-40 C  4     42.40         42.40         45.00
-40 C  5     45.60         45.60         45.02
-40 C  6     53.59         53.12         48.16
-40 C  7     47.54         47.33         49.39
-40 C  8     39.42         39.10         40.88
85 C   1     57.54         55.67         42.61
85 C   2     49.43         47.39         46.40
85 C   3     62.33         58.05         55.16
85 C   4     43.53         43.53         47.20
85 C   5     45.04         45.04         49.85
85 C   6     50.76         50.46         46.95
85 C   7     44.50         44.33         49.74
85 C   8     36.52         36.21         45.32
=====  ====  ============  ============  ===========

The model's worst is 36.52 dB at 85 C, seed 8, where the image bench reads
45.32 dB, and the two disagree by up to 16.6 dB at other seeds in both
directions. The model takes each core's Gm from its own .ac, and at that
seed the I and Q cores are 1.44 degrees apart at 50 MHz (-18.06 and -16.62
degrees), the same with a 10 us operating-point transient. The model also
leaves out retime's and the drivers' I/Q timing. Why the transistors'
transient does not show the .ac's phase difference was not investigated
(signoff/pending), so the image row stays with the image bench, and these
figures are the model's only.
