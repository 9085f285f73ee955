Layout of the Gm/splitter core
==============================

gm_splitter is drawn by layout/gm_splitter.tcl, a Magic script that places the
kit's device cells and wires them with straight metal. `make layout` writes
build/layout/gm_splitter.gds, and the GDS is never committed. The same cell is
drawn once and placed in both channels, so the I and Q cores are identical.

.. image:: layout.png
   :width: 240

The plot is made by `make layout-png` (scripts/layout_png.py through KLayout).

Floorplan
---------

The core is a column of device rows, top to bottom, with one metal3 bus line
for each net along its right edge. Every row runs its nets on horizontal
metal2 tracks across its devices, with a via only where a track meets its own
terminal, and every track ends on its net's bus line. No wire crosses another
on its own layer, so the script needs no router. The ports are labelled on
metal3 at the top of their bus lines.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Row
     - Devices
     - Placement and reason
   * - Splitter units
     - 14 units (w = 8 um, l = 1.5 um), 4 dummies
     - Two rows of nine, as placed in the table below. The units carry the
       taps, so they get the tightest matching.
   * - Input resistors
     - 2 of 500 ohm, 2 dummies
     - One segment each, side by side between dummies (A B), heads level,
       one tap rail above and below. A split into interleaved segments would
       add the kit's end resistance once more to each resistor, which the
       500 ohm of the schematic does not hold.
   * - Regulators
     - 4 halves of 3 fingers (w = 40 um, l = 0.45 um)
     - A B B A, so each side's centre falls on the row's centre. The gates are
       contacted at both ends, because a 40 um finger contacted at one end
       would put about 1.4 kohm of poly into the regulated loop.
   * - Sinks and bias mirror
     - 4 sink halves (w = 24 um, l = 1 um), the IBN diode and the PBIAS
       mirror (w = 8 um)
     - A B, diode, mirror, B A. The diode sits at the sinks' centre, so the
       6:1 ratio sees no gradient to first order.
   * - Sink and diode resistors
     - 2 sink resistors, 5 diode segments in series, 2 dummies
     - One row of 2.85 um poly between dummies, heads level at the top. The
       two sink resistors stand side by side (A B), and the diode's five
       segments follow, joined head to head.
   * - Regulator loads
     - 4 halves of 2 fingers (w = 60 um, l = 1 um), the 1:12 PBIAS diode
     - A B, diode, B A in one n-well, taps between the halves.
   * - Mirror resistor
     - 10 kohm in one 42 um segment
     - Laid flat along the bottom. One segment keeps the kit's end
       resistance out of the mirror current, which a fold would add.
   * - Capacitors
     - two 0.13 pF, the 1 pF IBN filter
     - On metal3 and metal4 over the input resistors and the regulators.

The unit array is placed as follows, with D for a dummy and P4 for a unit of
the P side's 4-unit part (columns 2.6 um apart, rows 12 um apart, every unit
in the same orientation):

.. list-table::
   :header-rows: 0

   * - Row A
     - D
     - P4
     - N4
     - P2
     - P1
     - N2
     - N4
     - P4
     - D
   * - Row B
     - D
     - N4
     - P4
     - N2
     - N1
     - P2
     - P4
     - N4
     - D

Each 4-unit and 2-unit part has its centroid on the array's centre in both
x and y. The 1-unit parts share the centre column, so their centroids sit
half a row above and below the centre, which a single unit can't avoid. A
linear gradient in x moves no level. A gradient in y moves the 1-unit parts
by half a row pitch each way, and the two sides in opposite directions.

Matching choices
----------------

- The dummies at the row ends give every unit the same neighbours on both
  sides. Their gate, drain and source are tied to ground, and LVS drops them.
- Each unit is its own device, so each draws its own mismatch in the
  extracted netlist.
- The regulators and loads use wide fingers, few devices each. Every finger
  of the extracted core is a transistor in every whole-circuit run, and the
  core appears twice, so the device count sets part of the sign-off cost. At
  45 transistors the two extracted cores add 44 to the 1279 of the schematic
  circuit (1151 before the switches were split one per unit).
- Taps are placed in a column between every two devices of the regulator,
  sink and load rows, because their fingers are longer than the 15 um that
  the latch-up rule allows from a diffusion to its tap.

Checks
------

The checks below come from `signoff run signoff/gemtap_core.toml` in the CI
run of 2b23770, which passed (SIGNOFF PASS), and the tap errors from
`signoff sim signoff/gemtap_core.toml split` at the four locked corners on
the same layout, with and without --schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 36 devices and 11 ports match (parallel fingers merged, dummies
       dropped)
   * - Area
     - 13426 um2 (66.3 um by 201.6 um)
   * - Extracted wiring
     - 1075 fF in all, 21 to 29 fF on each part drain

Tap error of the core alone
---------------------------

The split bench holds the part currents of the core into its steering
switches at the integrator's input level, at +30 mV and -30 mV DC, and takes
the worst of the eight levels against the line through the end codes. Worst
sample of eight at 1.62 V, extracted. The first column is the core with 24
equal steering switches (`signoff sim` on the layout of 2b23770, since the
row then ran at tt alone), and the second the same layout with one switch
per unit (CI run of 6133868, where the row runs at every locked corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - 24 equal switches (%)
     - One switch per unit (%)
   * - tt
     - 0.77
     - 0.60
   * - ss_cold
     - 1.60
     - 0.76
   * - ss_hot
     - 0.97
     - 0.51
   * - ff_cold
     - 0.87
     - 0.76

With 24 equal switches the ss_cold figure was mostly systematic. The +/-1/8
levels were pulled in at every seed (mean level of code 3 at -0.925 of an
eighth, against -1), because the equal switches held the 4-unit drain at
0.80 V and the 1-unit drain at 0.85 V and the units' output resistance acted
on that difference. Equal current density removes it (design notes, Tap
levels pulled in at ss_cold). The worst seeds of the extracted core differ
from the schematic's by the spread of the mismatch draws, which are other
draws once the netlist holds other devices: when the sink resistors moved
side by side, the worst seed at ss_cold went from 1.76 % to 1.60 % with the
same mean.

Whole circuit with the extracted core
-------------------------------------

Every whole-circuit run simulates both cores as extracted. The table holds
the worst figure of each row in the CI run of 2b23770 (extracted core)
against the CI run of 6fc781b (schematic core), on the same benches and
seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic core
     - Extracted core
   * - Conversion gain, dB (ss_hot to ff_cold)
     - 7.57 to 12.24
     - 7.55 to 12.23
   * - Image rejection, worst of 16, dB
     - 39.06
     - 38.63
   * - Alias rejection, dB
     - 36.75
     - 36.76
   * - Tap error in walk mode, worst of 8, %
     - 0.99
     - 1.20
   * - Settling error, %
     - 0.030
     - 0.030
   * - Noise figure (estimate), dB
     - 19.24
     - 19.26
   * - Regulated loop margin, degrees
     - 78.2
     - 77.3
   * - Regulated loop gain at 50 MHz, ss_hot
     - 7.45
     - 6.95

The worst seed changed in both the image and tap-error rows (sample 2 to
samples 8 and 5). The mismatch draws are other draws once the netlist holds
other devices. The layout of 57dbe42, which differed only in where the two
sink resistors stood, read 43.14 dB and 1.37 % on the same seeds, so the
worst seed's figure moves by several dB with the draws alone, and we have
not separated the share of the wiring. The
regulated loop loses gain at 50 MHz to the wiring on the gate and source
nets (about 150 fF on each gate net and 130 fF on each source net), and its
margin moves by a degree.
