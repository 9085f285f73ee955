gemtap datasheet
================

gemtap is a quadrature IF sampler IP for SKY130. It takes a 50 MHz IF
voltage and returns baseband I and Q as held differential samples at
6.25 MHz. Each channel turns the input into a current in a regulated-cascode
Gm, splits that current in a binary splitter of seven equal units (4, 2 and
1), and steers each part straight or crossed into one of two ping-pong
integrators for 10 ns at a time, so every tap is an odd eighth between -7/8
and +7/8. Sixteen taps on a quantized Hann window make a complex FIR inside
the sampling, which rejects the image and the aliases of the subsampling
without an external filter. The Q channel runs the same taps half a clock
after I. A sequencer makes the tap words and integrator phases from the
clock, and retime passes them to the switch drivers on the clock edges, so
the I/Q timing is set by the clock and not by the routed logic.

No part has been built or measured. Every figure in this datasheet comes
from ngspice, with the Gm/splitter core extracted from its layout and every
other block as its schematic, unless the figure says otherwise, and each
names the run that made it.

Block diagram
-------------

::

                      IBIAS
                        |
                      [bias] --> Vcm, biases and PMOS returns of both channels

  INP, INN --+--> [gm_splitter] --6 parts--> [steer] --+--> [integrator A] --+
             |                                  ^      +--> [integrator B] --+--> [readout] --> OUTIP, OUTIN
             |                                  |                 ^                   ^
             |                             [tap_driver] ----------+-------------------+
             |                                  ^
             |                                  | I controls, passed on the rising CLK edge
             |                                  |
             |                              [retime] <-- TAPI[2:0] SELI RDI RSTI --+
             |                                  |        TAPQ[2:0] SELQ RDQ RSTQ --+-- [sequencer] <-- CLK RST_N TM[1:0]
             |                                  | Q controls, passed on the falling CLK edge
             |                                  v
             |                             [tap_driver] ----------+-------------------+
             |                                  |                 v                   v
             +--> [gm_splitter] --6 parts--> [steer] --+--> [integrator A] --+
                                                       +--> [integrator B] --+--> [readout] --> OUTQP, OUTQN

CLK also clocks retime and the CMFB phases that each tap_driver makes for its
integrators. tap_driver decodes the controls into the steering gates, the
readout and reset gates and those phases.

Pins
----

The analog macro is the gemtap subcircuit. The sequencer adds CLK, RST_N and
TM[1:0] and drives the macro's twelve control inputs. Those inputs can also
be driven directly by a pattern generator with the same sequence and launch
edges (Control sequence).

.. list-table::
   :header-rows: 1
   :widths: 20 11 9 25 35

   * - Pin
     - Type
     - Direction
     - Range or level
     - Description
   * - INP, INN
     - analog in
     - in
     - Common mode set by the IP at the Gm source node Vs, 0.52405 V at tt
       (tone_cm record on commit 3400a5b, extracted core)
     - IF input, DC coupled, from a floating differential source
   * - OUTIP, OUTIN
     - analog out
     - out
     - Differential about Vcm, which is 0.55 VDD from a poly divider
     - I held sample, on an 8 pF hold capacitor at each pin
   * - OUTQP, OUTQN
     - analog out
     - out
     - As OUTIP, OUTIN
     - Q held sample
   * - IBIAS
     - bias
     - in
     - Current into the pin (Operating conditions)
     - Reference current, sunk by a diode-connected low-Vt NMOS. Every bias
       of the IP is mirrored from it
   * - CLK
     - digital in
     - in
     - VSS to VDDD
     - Clock of the sequencer, retime and the CMFB phases
   * - RST_N
     - digital in
     - in
     - VSS to VDDD, active low
     - Asynchronous reset of the sequencer
   * - TM[1:0]
     - digital in
     - in
     - VSS to VDDD
     - Test mode, read once a window
   * - TAPI[2:0], SELI, RDI, RSTI
     - digital in
     - in
     - VSS to VDDD
     - I controls of the analog macro, from the sequencer
   * - TAPQ[2:0], SELQ, RDQ, RSTQ
     - digital in
     - in
     - VSS to VDDD
     - Q controls of the analog macro, from the sequencer
   * - VDD
     - supply
     - in
     - Operating conditions
     - Analog supply of gm_splitter, steer, the integrators, readout and bias
   * - VDDD
     - supply
     - in
     - Operating conditions
     - Supply of retime, tap_driver and the sequencer's cells
   * - VSS
     - supply
     -
     - 0 V
     - Common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 12 40

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - VDD and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
     - VDDD at the level of VDD, as in every bench
   * - Temperature
     - -40
     - 27
     - 85
     - C
     - The range of the locked corners
   * - CLK frequency
     -
     - 100
     -
     - MHz
     - The IF is half the clock. No other frequency was simulated
   * - CLK duty cycle
     - 49
     - 50
     - 51
     - % of period
     - See the note on the clock below
   * - CLK and control edges
     -
     - 100
     - 100
     - ps
     - Every bench uses 100 ps edges
   * - IBIAS
     -
     - 20
     -
     - uA
     - Drawn from VDD in every bench
   * - Source impedance
     -
     - 100
     -
     - ohm
     - Differential, floating, DC coupled
   * - Source common-mode current
     -
     -
     - 5
     - uA
     - A side. See the note on the source below
   * - Input amplitude, tone
     -
     - 100
     - 100
     - mV
     - Peak differential EMF. No bench applies a larger tone
   * - Input, DC in walk mode
     -
     - 30
     -
     - mV
     - Differential EMF, applied at both polarities
   * - Output load
     -
     -
     - 1
     - pF
     - On each output pin, probe or buffer included
   * - Power-up wait
     - 600
     -
     -
     - ns
     - RD and RST held after the supply is final, CLK running

The clock's high time sets the delay of Q behind I, and the duty cycle is
therefore a phase requirement. The image bench with a 49/51 clock read 35.44
dB and 34.48 dB at its first two seeds, against 56.25 dB and 48.57 dB with a
50 % clock (recorded runs, Clock duty cycle, schematic on the first circuit's
front end, commit afbce68). That is a phase error of about 1.8 degrees for 100
ps of duty error. The run was not repeated on the present circuit.

The IP sets its input common mode at Vs. The source must therefore float, with
no common-mode drive and no grounded centre tap. The common-mode current into
an integrator is not chopped, and the budget keeps its input common mode
within its headroom over a window. With the centre of the source driven 5 mV
above Vs, 32.5 uA flowed from the centre, about 8 uA a side, and the gain read
9.818 dB against 9.838 dB from the floating tone of the CI run of 6133868
(tone_cm record, recorded runs, Source common mode, commit 3400a5b, extracted
core). So 5 mV of common-mode drive already uses more than the budget. That
record was not repeated with retime and the sequencer.

The power-up wait covers the CMFB after a 1 us supply ramp in the startup
bench, which holds one integrator with its bias and driver and starts from
discharged capacitors. That bench settles in at most 400.36 ns at the locked
corners (ss_hot, CI run of f1bb0fc, schematic) and in 500.5 ns at the worst
crossing of process, supply and temperature (ss_cold_highvdd, crossed corners,
commit ce12a60, schematic, before the switches were split one per unit). The
whole IP is slower, because its four integrators load the Vcm divider, and
after a 20 ns supply ramp at ss, 1.98 V, -40 C its output common mode is still
settling when the wait ends, although the samples that follow keep their gain.
The tone from a supply ramp with the wait read 9.8616 dB against 9.8623 dB
from the tone of the CI run of f13c143, which started from an operating point
(recorded runs, Power-up, commit e3e23aa, schematic). That run drove
tap_driver without retime and was not repeated with retime and the sequencer.
The tone bench itself starts every locked corner from discharged capacitors
and holds RST_N low for the wait.

Control sequence
----------------

Window and taps
~~~~~~~~~~~~~~~

A window is 16 clocks (160 ns), and clock k of a window (k = 0 to 15) starts
at rising CLK edge k. SEL is constant for the window and toggles at clock 0
of the next. With SEL = 1 the channel's current is steered into integrator A
for the window, while integrator B reads out (RD) and then resets (RST). The
next window has SEL = 0, with the roles swapped.

A tap code c on TAP[2:0] gives the level (2c - 7)/8. Bit 2 steers the 4-unit
part, bit 1 the 2-unit part and bit 0 the 1-unit part, and a 1 steers the
part straight. In normal mode the taps follow the quantized Hann window on
the carrier's sign:

===================  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==
k                    0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15
===================  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==
Tap (eighths)        +1  -1  +1  -3  +5  -5  +7  -7  +7  -7  +5  -5  +3  -1  +1  -1
Code                 4   3   4   2   6   1   7   0   7   0   6   1   5   3   4   3
RD                   1   1   1   1   1   1   1   1   0   0   0   0   0   0   0   0
RST                  0   0   0   0   0   0   0   0   1   1   1   1   1   1   1   0
===================  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==

RD and RST asserted together for more than about 3 ns reset both integrators.
Shorter overlaps, such as the skew between RD falling and RST rising at
clock 8, are filtered out, so the order of those two edges does not matter.

I and Q
~~~~~~~

retime passes every I control on the rising CLK edge and every Q control on
the falling edge. The Q gates therefore follow the I gates by the clock's
high time, 5 ns, which is 90 degrees at 50 MHz. The Q words are the I words
of the same clock.

Each control must change half a clock ahead of the edge that passes it. The
sequencer launches the I controls on the falling edge and the Q controls on
the rising edge, and a pattern generator that drives the macro directly must
do the same. The sequencer's flow constrains each control to be stable
from 0.5 ns before until 0.3 ns after the edge that passes it. tap_driver
decodes retime's outputs without a clock.

Reset and power-up
~~~~~~~~~~~~~~~~~~

RST_N is asynchronous. While it is low the sequencer holds the reset window
(RD = RST = 1, SEL = 0, normal taps), which resets both integrators of each
channel. After its release two flip-flops on the falling edge synchronise it,
and the reset window lasts until the first counted window starts, at the
16th rising edge after the first falling edge that sees RST_N high. The
sample integrated in that window is the first one counted.

After power-up, RST_N is held low for the power-up wait (Operating
conditions) with the clock running. retime's flip-flops start in an unknown
state and take the sequencer's reset values at the first clock edges. The
wait lets the CMFB settle after a 1 us supply ramp in the startup bench; after
a 20 ns ramp at ss, 1.98 V, -40 C it is still settling when the wait ends.
The reset window follows the release.

Test modes
~~~~~~~~~~

==  ======  ====================================================================
TM  Mode    Taps
==  ======  ====================================================================
00  normal  The Hann table above
01  plus    Every tap at +7/8 (code 7)
10  walk    Every tap of window n at code n mod 8, with n = 0 for the first
            counted window
11  normal  As 00
==  ======  ====================================================================

TM is read at the falling edge in clock 15, half a clock before each window
boundary, and a change takes effect at the next window. It is read at the
end of the reset window too, and a mode set before the release applies from
the first counted window. The window count runs in every mode, and in walk
mode each code always lands on the same integrator (even codes on A). TM is
quasi-static, and the flow times it as changing 0 to 1 ns after a rising CLK
edge.

Sampling instant
~~~~~~~~~~~~~~~~

The sample integrated in window W is held on the pins during the readout of
window W + 1. It is valid from 40 ns after RD rises until RD falls, 80 ns
after it rose. The benches read it 75 ns after RD rises (I) and half a
clock later (Q). RD rises at the rising CLK edge of clock 0 (I) or at the
falling edge after it (Q).

Timing diagram
~~~~~~~~~~~~~~

The controls are drawn at the macro's inputs, as the sequencer launches
them. The switch gates follow each of them by half a clock. OUTI and OUTQ
show when the sample of the window before is valid (=) and the instant at
which the benches read it (^).

::

 CLK    /~~\__/~~\__/~~\__ ... /~~\__ ... /~~\__/~~\__ ... /~~\__/~~\__/~~\__
 k      15    0     1          4          7     8          14    15    0
 TAPI   ===X=====X=====X===....===X===....===X=====X===....===X=====X=====X==
 SELI   ===X========================================================X========
 RDI    ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________/~~~~~~~~
 RSTI   _____________________________________/~~~~~~~~~~~~~~~~\______________
 TAPQ   X=====X=====X======....X======....X=====X======....X=====X=====X=====
 SELQ   ======X========================================================X=====
 RDQ    ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________/~~~~~
 RSTQ   ________________________________________/~~~~~~~~~~~~~~~~\___________
 OUTI   xxxxxxxxxxxxxxxxxxxxxxx==============^==xxxxxxxxxxxxxxxxxxxxxxxxxxxxx
 OUTQ   xxxxxxxxxxxxxxxxxxxxxxxxxx==============^==xxxxxxxxxxxxxxxxxxxxxxxxxx

Tap driver timing
-----------------

tap_driver turns each steering gate on from early stages of a delay chain
and off from late ones, so a part always has a path to an integrator (make
before break). The overlap is the worst time, over every tap and SEL change,
from the new part gate reaching 3/4 of the supply until the old one falls
below it. The PMOS return gates are held to the same rule at 1/4 of the
supply. A positive overlap makes before it breaks. The skew is each Q part
gate and SEL edge at mid-rail less its I edge and half a clock, the worst of
the rising and of the falling edges with its sign (positive for a late Q
edge).

The figures come from the driver bench with retime at the four locked
corners (recorded runs, Tap driver behind retime, commit d51c6b3,
``signoff sim recorded/cases.toml driver --corner C``). The bench runs the
sequencer in d_cosim into retime and two tap drivers, each with its own
extracted core, steer and gate loads. The kit's standard cells are
simulated from the kit's netlists, which carry no junction areas. Times are
in ps.

=======  =======  =======  =======  =======  =======  =======  =====  =====
Corner   Part gates           Return gates           Q skew
-------  ----------------  ----------------  ------------------------------
\        I        Q        I        Q        Rising   Falling  SEL    Worst
=======  =======  =======  =======  =======  =======  =======  =====  =====
tt       25.2     25.3     133.4    133.8    -3.3     -3.9     1.0    -3.9
ss_cold  28.2     25.3     163.0    165.0    5.3      5.6      4.8    5.6
ss_hot   43.6     43.7     182.3    180.3    -7.4     -8.5     -5.1   -8.5
ff_cold  1.2      1.2      121.1    122.9    5.4      6.3      5.1    6.3
=======  =======  =======  =======  =======  =======  =======  =====  =====

Make-before-break holds on both sides at the four corners, with 1.2 ps at
ff_cold the closest. The skew stays within -8.5 to +6.3 ps, under the 20 ps
that costs 0.006 rad of the 0.063 rad that 30 dB of image rejection allows.

These runs do not cover the crossings of process, supply and temperature.
Before retime, the driver bench at the eight crossings read -17.0 ps on the
part gates at sf, 1.62 V, -40 C (part-drain dip 123 mV), with 8.2 ps or more
at every other crossing (recorded runs, Tap driver, commit 7760963, kit
netlists). It stands as the open item driver_overlap and was not rerun with
retime. A bench of retime alone read every Q output within -8.0 to +6.2 ps
of its I output plus half a clock at the locked corners, -11.5 ps at fs,
1.62 V, 85 C and +10.7 ps at sf, 1.62 V, -40 C (design notes, Falling edges
of the Q outputs late, schematic). The driver bench with the kit cells
extracted from their layout (``make driver-drawn``) was not rerun with
retime.

Power
-----

The sequencer runs in Icarus in the circuit benches and draws no supply
current there. Its power comes from the flow.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Part
     - Power
     - Run
   * - Analog macro, every supply and the bias current, 1.8 V, 27 C, tt
     - 8.4225 mW
     - Tone bench in the CI run of f1bb0fc, extracted core and every other
       block as its schematic
   * - Routed sequencer, tt and 1.8 V
     - 0.265 mW
     - Flow bench on commit df4f1d6 (design notes, Sequencer flow), OpenSTA
       on the routed netlist with its parasitics at tt_025C_1v80, with the
       activity of the logic bench's six normal-mode windows
   * - IP
     - about 8.69 mW
     - The sum, against the specification's 9 mW

Results
-------

The table gives the worst figure of each locked corner for every row of the
specification and the model's two rows. The whole-circuit benches simulate
the Gm/splitter core as extracted from its layout and every other block as
its schematic, with the sequencer in Icarus where the bench runs it. A row
is run only at the corners that its locked row names, and "not run" marks
the others.

.. results-table:begin

Worst figure of each corner, from the CI run of 4e00e17.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Conversion gain
     - 7 to 13 dB
     - 9.838
     - 8.187
     - 7.557
     - 12.2
     - transistors, core extracted
   * - Spread of four I/Q pairs
     - at most 1 %
     - 0.05364
     - 0.1205
     - 0.1435
     - 0.06465
     - transistors, core extracted
   * - Image rejection, worst of 8 seeds at 1.62 V, -40 and 85 C
     - at least 30 dB
     - 40.88
     - not run
     - not run
     - not run
     - transistors, core extracted
   * - Rejection of 65.625 MHz
     - at least 25 dB
     - not run
     - 36.45
     - 36.56
     - 36.89
     - transistors, core extracted
   * - Tap error, walk, worst of 8 seeds at 1.62 V
     - at most 2 %
     - 0.602
     - not run
     - not run
     - not run
     - transistors, core extracted
   * - Tap error, core alone, worst of 8 seeds at 1.62 V
     - at most 2 %
     - 0.6027
     - 0.7604
     - 0.5113
     - 0.76
     - extracted core
   * - Readout settling error at 40 ns
     - at most 0.1 %
     - 0.02977
     - 0.01745
     - 0.01509
     - 0.01684
     - transistors, core extracted
   * - Noise figure
     - at most 20 dB
     - 19.27
     - not run
     - not run
     - not run
     - estimate from .noise, core extracted
   * - Power of the analog blocks
     - at most 9 mW
     - 8.422
     - not run
     - not run
     - not run
     - transistors, core extracted
   * - Regulated loop phase margin
     - at least 45 deg
     - 79.24
     - 77.94
     - 81.26
     - 77.27
     - transistors, core extracted
   * - OTA phase margin
     - at least 60 deg
     - 69.08
     - 74.1
     - 71.65
     - 67.08
     - transistors, schematic
   * - CMFB phase margin
     - at least 45 deg
     - 85.9
     - 84.29
     - 85.49
     - 86.26
     - transistors, schematic
   * - Start-up from discharged CMFB, one integrator with its bias and driver
     - at most 2000 ns
     - 370.5
     - 320.5
     - 400.4
     - 380.4
     - transistors, schematic
   * - Model gain against transistors
     - at most 0.5 dB
     - 0.1183
     - 0.002022
     - 0.1837
     - 0.1517
     - model and transistors, core extracted
   * - Model conversion gain
     - 7 to 13 dB
     - 9.712
     - not run
     - not run
     - not run
     - model

.. results-table:end

The stretch rows are met: the worst image rejection is 40.88 dB
against 40, and the worst alias rejection 36.45 dB against 35. The
sequencer's bench reports 0 failures and its reset test 0 unknown outputs,
and the routed sequencer has 1.541 ns of setup and 0.179 ns of
hold slack at the slow and fast corners with no routing violation (flow
bench, same run).

.. figure:: walk_levels.png
   :width: 600

   The eight tap levels of both channels in walk mode under +30 mV and
   -30 mV, at the seed with the largest tap error of the eight at 1.62 V and
   tt, and each level's error against the line through codes 0 and 7
   (``make plots``, the run named on the plot).

.. figure:: noise_contributors.png
   :width: 600

   The noise contributors at tt in units of the 100 ohm source's own output
   noise, from .noise weighted by each source's steering. The noise figure
   is an estimate (``make plots``, the run named on the plot).

Real-number model
-----------------

model/gemtap_model.sv models both channels behind retime in SystemVerilog
real numbers, and runs in Icarus with the sequencer's RTL on a 10 ps step.
For each channel:

- The Gm current follows the source EMF through one pole,
  d(i)/dt = 2 pi f_p (G_m v - i).
- The tap level of code c is the sum of the three part shares s_4, s_2 and
  s_1, each with the sign of its bit.
- The integrating side adds its charge, dv/dt = K level i, where K is the
  integrator's charge gain.
- The idle side leaks towards its reset level, dv/dt = -L (v - v_0), and is
  set to v_0 by its reset.
- The hold node follows the side being read with the readout's gain g and
  time constant t_r.

Each parameter comes from a block simulation that the model bench runs at
the corner being judged, through the same netlists as the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Block simulation
     - I channel, integrator A, tt
   * - G_m, f_p
     - .ac of both channels on the 100 ohm source, so each pin is loaded by
       both cores, every part steered straight into integrator A. The pole
       matches the Gm at 50 MHz in magnitude and phase
     - 1.606 mS and -14.2 degrees at 50 MHz, pole 197 MHz, within
       0.13 dB of the .ac from 30 to 70 MHz
   * - s_4, s_2, s_1
     - The part currents of the same .ac at 50 MHz
     - 0.5719, 0.2856 and 0.1425 (4/7, 2/7 and 1/7 are 0.5714, 0.2857 and 0.1429)
   * - K, v_0, L
     - A transient of both channels at zero EMF with a 50 uA differential
       test current into each integrator for 156 ns of two windows, positive
       and then negative. K is taken from the difference at the sampling
       instant, v_0 from the mean, and L from 40 ns into the readout to the
       sampling instant
     - 1/K = 28.69 pF, v_0 = 0.037 mV, L = -0.0076 per us
   * - g, t_r
     - The pin against the integrator at the sampling instant, and the
       pin's step to 63 % at the start of the readout
     - g = 0.99994, t_r = 4.1 ns (at the run's 1 ns output step)

The model bench then runs the model on the tone bench's 50 MHz tone and a
short whole-circuit tone at the same corner (the reset window, one window
and its readout, with retime driven from sources written from the RTL). At
the four locked corners the model's gain is 0.118, 0.002, 0.184 and 0.152 dB from the
transistors (tt, ss_cold, ss_hot, ff_cold, model bench in the CI run of
4e00e17), lower than the transistors at every corner. The model leaves out
make-before-break, the drivers' delays and the charge that the switches
inject, and which of them makes the difference was not separated. With the input resistors drawn twice too long (the planted
fault) the model's own gain at tt falls to 5.16 dB, below the
specification's conversion gain, because its Gm comes from the block
simulation (fault rerun of the same CI run).

The model's records are too long for CI and come from make targets that run
the block simulations and then sweep the model.

.. figure:: fir_response.png
   :width: 600

   The I channel's response from 30 to 70 MHz at the four locked corners
   (``make model-records``), with the tone bench's gain at 50 MHz and the
   alias bench's level at 65.625 MHz from the CI run of 4e00e17.

- Alias rejection (``make model-records``): 38.32, 38.23, 38.41 and 38.22 dB at
  65.625 MHz at tt, ss_cold, ss_hot and ff_cold, against 36.45, 36.56 and 36.89 dB
  from the alias bench at ss_cold, ss_hot and ff_cold. The model's taps
  switch at the clock edges, and it reads 1.3 to 1.9 dB more rejection than
  the transistors. Over the stop band outside the 50 +/- 12.5 MHz main lobe
  the worst rejection is 25.04 to 25.20 dB, at 30.94 MHz.
- Image rejection (``make model-image``): at the image row's 8 seeds, 1.62 V
  and both temperature ends, with each seed's I/Q imbalance from its own
  block simulations, the worst rejection within 50 MHz +/- 781 kHz is
  36.52 dB and over the whole baseband (50 +/- 3.125 MHz) 36.21 dB, both at
  85 C and seed 8, where the image bench reads 45.32 dB. Seed by seed the
  model and the bench differ by up to 16.6 dB in both directions, so the
  image figures of this datasheet are the image bench's. The model takes
  each core's Gm phase from its own .ac, and it leaves out retime's and the
  drivers' I/Q timing (recorded runs, Model records).

Layout
------

The Gm/splitter core of each channel is drawn common-centroid by a Magic
script, passes DRC and LVS, and is simulated as extracted in every
whole-circuit bench. The other blocks are schematics.

.. image:: layout.png
   :width: 240

Test procedure
--------------

The procedure is written for a packaged IP on a bench with ordinary
instruments. It has not been carried out. For each row of the specification
it names the bench that measures the same thing in simulation. The rows that
simulation judges at the worst seed of 8 are measured on a sample of parts,
and the worst part is taken.

Bench
~~~~~

- Two bench supplies for VDD and VDDD, each with a current meter, and a
  precision current source for IBIAS drawn from VDD.
- A clock source for CLK with the edges and duty cycle of Operating
  conditions, its duty cycle checked on a scope at the pin.
- A signal generator locked to the clock source's reference, driving the IP
  through a 50 to 100 ohm balun whose centre tap is left open. The
  specification's figures count from the source EMF, which is twice the
  voltage that the balun gives into a 100 ohm termination. The generator's
  setting is calibrated once with that termination in place of the IP.
- A floating DC source (a battery-powered divider or an isolated
  calibrator) with 50 ohm in each lead, for the DC tests. The balun passes
  no DC.
- RST_N and TM from switches or a logic pattern generator. Where the macro's
  control inputs are brought out, a pattern generator can drive them in place
  of the sequencer.
- An ADC or scope channel for each differential output pair, behind a
  differential buffer or active probes whose input capacitance and wiring
  stay within the output load of Operating conditions. The ADC is clocked
  at the window rate from the clock source and delayed to the sampling
  instant of each channel.
- A temperature chamber for -40 C, 27 C and 85 C, with the part soaked at
  each.

The locked corners map onto the bench as follows. The process part of a
corner needs parts from corner lots, and parts from a typical lot cover only
the supply and temperature.

=======  =======  ===========
Corner   VDD (V)  Temperature
=======  =======  ===========
tt       1.8      27 C
ss_cold  1.62     -40 C
ss_hot   1.62     85 C
ff_cold  1.98     -40 C
=======  =======  ===========

Every test starts the same way:

#. Set VDD, VDDD, IBIAS and the chamber, and start the clock.
#. Hold RST_N low for the power-up wait, with TM at the mode of the test.
#. Release RST_N and count windows from the release (Control sequence). The
   capture is triggered on the release, and its first sample is the
   readout of the first counted window.

Function and conversion gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 50 MHz tone gives a DC I/Q pair. The specification holds the largest
deviation of four consecutive pairs from their mean, over the mean's
magnitude, to 1 % at tt (function_typical) and at every corner (function).
The conversion gain is the magnitude of the complex pair over the tone's
amplitude, 10 +/- 3 dB at every corner (conversion_gain).

#. Set the generator to exactly 50 MHz, locked, at the test tone of
   Operating conditions, and TM to 00.
#. Capture four consecutive I/Q pairs, each channel at its sampling instant.
#. Take the mean pair and each pair's distance from it, over the mean's
   magnitude. The largest is the row's figure.
#. The gain is 20 log10 of the mean's magnitude over the tone's EMF
   amplitude.
#. Repeat at each corner.

In simulation the tone bench measures the same at every locked corner, with
the sequencer in d_cosim. It also fails when the pair's angle shows the image
sideband, which the image test below checks on the bench.

Power dissipation
~~~~~~~~~~~~~~~~~

The specification's power limit (Power) holds at tt, for every supply and
the bias current together.

#. Run the function test at tt.
#. Read the average currents of VDD and VDDD over many windows. With the
   sequencer on VDDD its power is included.
#. The power is VDD times the sum of both currents and IBIAS.

In simulation the tone bench at tt gives the analog macro's power over four
windows after the reset window, and the flow bench gives the sequencer's
(Power).

Image rejection
~~~~~~~~~~~~~~~

The specification asks for at least 30 dB (image_rejection, stretch goal
40 dB) for tones at 50 MHz +/- 781 kHz, at 1.62 V and both temperature ends,
at the worst part. The figure comes from the I/Q gain and phase imbalance
measured on a tone, with the fixed I/Q delay of half a clock removed.

#. Set 1.62 V and -40 C, TM to 00, and the generator to 50.78125 MHz, which
   gives one baseband cycle in 8 samples, at the test tone's amplitude.
#. Capture 8 consecutive I/Q pairs.
#. Fit each channel's samples x_k, taken once a window, to c_A or c_B plus
   A cos(w t_k + p), with w = 2 pi 781.25 kHz and an offset of its own for
   each integrator (c_A for even k, c_B for odd k).
#. Take the phase difference p_Q - p_I less w times the Q delay. It must be
   positive, near +90 degrees. A negative difference means that Q leads I
   at the carrier and the image sideband is received, and the part fails.
#. With the gain ratio g = A_Q/A_I and the phase error e (the difference
   less 90 degrees), the rejection is
   10 log10((1 + 2g cos e + g^2)/(1 - 2g cos e + g^2)).
#. Repeat at 85 C, and take the worst part and temperature.

The clock's duty cycle must be checked first, because its error adds
directly to the phase error.

In simulation the image bench runs 8 seeds at 1.62 V at -40 C and 85 C,
with retime driven from sources written from the RTL.

Alias rejection
~~~~~~~~~~~~~~~

The response to a 65.625 MHz tone must be at least 25 dB (alias_rejection,
stretch goal 35 dB) below the 50 MHz passband gain, in the worst channel, at
the slow and fast corners.

#. Set the corner and TM to 00. With the generator locked to the clock, a
   50 MHz tone (8 cycles a window) or a 65.625 MHz tone (10.5 cycles) has a
   fixed phase at each integrator.
#. At 50 MHz, capture one sample of each integrator of each channel at a
   phase of 0 degrees and again at 90 degrees. The response of each channel
   and integrator is the root sum of squares of its two samples.
#. Do the same at 65.625 MHz with the same amplitude.
#. The rejection of each channel and integrator is 20 log10 of the passband
   response over the 65.625 MHz response. The row takes the worst.
#. Repeat at ss_cold, ss_hot and ff_cold.

In simulation the alias bench runs the four tone settings in one transient,
with sources driving tap_driver without retime.

Tap-coefficient error
~~~~~~~~~~~~~~~~~~~~~

The worst untrimmed tap-coefficient error, with a DC input as in walk mode,
must be 2 % of full scale or less at the worst part at 1.62 V (tap_error).
The drawn core's own row holds the core alone to the same limit at 1.62 V at
every locked corner.

#. Set 1.62 V and 27 C, TM to 10, and the floating DC source to the
   positive DC input of Operating conditions.
#. Capture the samples of 8 consecutive windows, which hold codes 0 to 7.
#. Repeat at the negative DC input from a new reset. Each code then lands
   on the same integrator as before.
#. Each level is half the difference of the two walks, in which the
   source's offset and the integrators' offsets cancel.
#. Each level's error is its distance from the straight line through the
   levels of codes 0 and 7, in % of the code 7 level. The row takes the
   worst code, channel and part.
#. Repeat at -40 C and 85 C for the core's row, which on a packaged part can
   only be measured through the whole circuit.

In simulation the walk bench runs 8 seeds at 1.62 V, with both walks in one
transient and a discarded window at the DC step. The drawn core's split bench
runs 8 seeds at 1.62 V at every locked corner on the core alone.

Settling
~~~~~~~~

The integrator output must be within 0.1 % of its final value 40 ns after
readout starts, at every corner (settling).

#. Set TM to 01 (every tap at +7/8).
#. Drive a square wave at the DC input level of Operating conditions that
   changes sign every window, through the balun, with its edges halfway
   between the I and Q window boundaries. Each readout then steps by about
   twice the sample. The balun's droop moves only the sample, not the
   settling.
#. Capture each output 40 ns and 79 ns after its readout starts, averaging
   over many windows.
#. The error is the difference of the two over the value at 79 ns, the
   worst of both channels.
#. Repeat at each corner.

In simulation the settle bench measures the same, with sources driving
tap_driver without retime.

Noise figure
~~~~~~~~~~~~

The noise figure from 100 ohms at the complex output must be 20 dB or less
at tt (noise_figure). In simulation the figure is an estimate from .noise,
labelled as such, because ngspice has no periodic noise analysis. On a part
it is measured by the Y-factor method.

#. Connect a calibrated noise source, flat to well beyond 1 GHz, through the
   balun, and correct its excess noise ratio for the balun's loss. The
   sampler folds the whole band that the FIR passes, and the estimate is
   integrated to 1 GHz.
#. Set TM to 00 and capture a long record of I/Q pairs with the source off
   and again with it on.
#. Remove each integrator's mean from each channel. The output noise power
   is the variance of I plus the variance of Q.
#. The noise figure follows from the ratio of the two powers and the
   corrected excess noise ratio.

In simulation the noise bench at tt runs .noise of a channel at several
codes and in reset and readout, and weights each source by its own steering
(an estimate).

Stability
~~~~~~~~~

The regulated-cascode loop needs 45 degrees of phase margin
(gm_loop_stability), the integrator's differential loop 60 degrees
(integrator_stability) and its common-mode loop 45 degrees (cmfb_stability),
at every corner. These loops are inside the IP, and their margins cannot be
measured at its pins. The bench checks only that nothing oscillates.

#. At each corner, with the input at rest and terminated, capture a long
   record of the outputs in each test mode. Its spectrum must show no tone
   but the A/B offset difference at half the output rate.
#. Watch each output pin over whole windows on a scope through active probes
   for ringing that does not decay.

In simulation the loops bench places Middlebrook probes on the regulated
loops inside the extracted core and on the integrator's loops in readout,
integration and reset.

Start-up
~~~~~~~~

From discharged CMFB capacitors, every integrator's output common mode must
come within 10 mV of its final value within 2000 ns of the end of the supply
ramp (startup).

#. Hold RST_N low with the clock running, so that RD and RST are asserted
   and the reading integrator drives the pins.
#. Ramp VDD, VDDD and IBIAS from zero to their values in 1 us, from a
   part that has been unpowered long enough to discharge.
#. Record the common mode of each output pair, (P + N)/2, for 3.2 us.
   Its final value is its mean over the last 200 ns, and it must also lie
   within 20 mV of Vcm (Pins). The pins show only the integrator that reads
   out, and the other one of each channel is judged through the samples of
   the function test.
#. The start-up time is the last time, after the end of the ramp, at which
   the common mode is more than 10 mV from its final value.
#. Repeat at each corner.

In simulation the startup bench ramps the supply of one integrator with its
bias and driver, and its figure (startup, Results) is of that integrator, not
of the whole IP (Operating conditions). The tone bench also starts from
discharged capacitors.

Model agreement
~~~~~~~~~~~~~~~

The real-number model's conversion gain must agree with the transistors
within 0.5 dB at every corner (model_agreement). The row compares two
simulations and has no bench test. A measured part can be held to the model
the same way: run the function test at each corner and compare its gain with
the model's at that corner (Real-number model).

Sequencer
~~~~~~~~~

The sequencer's self-checking bench must report no failure
(sequencer_bench), and its reset test no unknown output after reset
(sequencer_reset). On a packaged part the controls are internal, and the
sequencer is tested through the outputs.

#. Run the function and image tests. A wrong tap word, SEL, RD or RST
   moves the pair or the gain, and a Q that does not lag I fails the image
   test's sign check.
#. Pull RST_N low in mid-run at several times, release it, and check that
   the first counted sample arrives in the window that Control sequence
   gives and matches the pairs of the function test.
#. Run the mode test below.

In simulation the sequencer bench checks every output at every clock
against a reference in every mode, across mode changes and resets, and the
Icarus reset test starts from unknown registers.

Mode test
~~~~~~~~~

These rows are the project's own, because the specification names the modes
but no figure. Under a DC input the walk's codes must rise in order, each
step at least half the mean step (mode_walk_order). The plus mode must match
the walk's code 7 within 2 % of full scale (mode_plus_level), and normal
mode, which rejects DC, must give 2 % of full scale or less
(mode_normal_dc). Full scale is half the span of the walk.

#. Set the floating DC source to the positive DC input of Operating
   conditions and TM to 10 before the release.
#. Capture windows 0 to 7 in walk mode, then set TM to 01 for one window and
   to 11 for the next, and capture both.
#. Compute the three figures in both channels.

In simulation the modes bench measures the same at tt, with the sequencer
in d_cosim.

Sequencer timing
~~~~~~~~~~~~~~~~

The routed sequencer must show no negative setup or hold slack at the slow
and fast corners with a 5 % derate (flow_setup, flow_hold), and no violation
after the router's final check (flow_routing). These are checks of the
implementation with no bench measurement. A timing failure on a part shows
as wrong tap words, which the function, image and mode tests catch at
ss_cold and ff_cold, the bench corners nearest the flow's slow and fast
corners.

In simulation the flow bench times the routed netlist in OpenSTA at
ss_n40C_1v60 and ff_n40C_1v95.
