* The including deck drives clk_drive, rst_n and tm1, tm0 with its own sources.

* CLOCK
Rclk clk_drive clk 50

* SEQUENCER
* The RTL runs in Icarus through d_cosim. Its inputs are read at mid-supply
* and every control leaves through a bridge with 100 ps edges into the
* retime inputs.
.model sequencer_pins adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p)
.model sequencer_controls dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Apins [clk rst_n tm1 tm0] [clk_d rst_n_d tm1_d tm0_d] sequencer_pins
Asequencer [clk_d rst_n_d tm1_d tm0_d]
+ [tapi2_d tapi1_d tapi0_d seli_d rdi_d rsti_d tapq2_d tapq1_d tapq0_d selq_d rdq_d rstq_d] sequencer_rtl
Acontrols [tapi2_d tapi1_d tapi0_d seli_d rdi_d rsti_d tapq2_d tapq1_d tapq0_d selq_d rdq_d rstq_d]
+ [tapi2 tapi1 tapi0 seli rdi rsti tapq2 tapq1 tapq0 selq rdq rstq] sequencer_controls

* SOLVER
* ngspice cuts the transient tolerance trtol from 7 to 1 when XSPICE devices
* are present, which doubles the time points. The bridges carry logic levels
* into retime, so the analog steps keep the default of 7 that every other
* bench runs with.
.options xtrtol=7
