CONFIG := signoff/gemtap.toml
CORE_CONFIG := signoff/gemtap_core.toml
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES := tone image alias walk modes settle noise loops startup model
RECORDED := recorded/cases.toml
CROSSED := recorded/crossed.toml
CROSSED_BENCHES ?= tone settle loops startup driver
CROSSINGS ?= ss_cold_rclow ff_hot_lowvdd_rchigh ff_hot_lowvdd_rclow sf_cold sf_hot fs_cold fs_hot ss_cold_highvdd
RECORDED_OUT ?= build/recorded
CROSSED_OUT ?= build/crossed

.PHONY: all check test signoff pending stimulus cases table clean crossed layout layout-png split \
	tone-powerup tone-cm image-duty49 walk-ss-cold driver driver-drawn rtl logic model-records model-image fir-plot \
	plots plots-walk plots-noise $(BENCHES)

all: tone

# MAIN JOB
# The tone bench at one corner prints the I/Q pair, the gain and the power.
# Every whole-circuit bench simulates the extracted core and runs the
# sequencer in Icarus, so each target builds both first.
$(BENCHES): layout rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim/$@

# LAYOUT
# Magic draws the core from the kit's device cells. Its input is closed, so a
# Tcl error ends the run instead of waiting at the prompt, and the old GDS is
# removed first so that it can't stand in for a failed build.
layout:
	mkdir -p build/layout
	rm -f build/layout/gm_splitter.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_splitter.tcl < /dev/null > build/layout/gm_splitter.log 2>&1
	@test -s build/layout/gm_splitter.gds || { cat build/layout/gm_splitter.log; echo "layout: no GDS written"; exit 1; }
	@grep "bounding box" build/layout/gm_splitter.log

# The plot in doc/ is made from the built GDS by scripts/layout_png.py.
layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/gm_splitter.gds doc/layout.png --width 480 --height 1100

# The core's own bench at one corner, on the extracted core.
split: layout
	signoff sim $(CORE_CONFIG) split --corner $(CORNER) --out build/sim/split

# SEQUENCER
# The compiled RTL that d_cosim loads, and the two Icarus benches, which print
# the sequencer rows' figures.
rtl:
	mkdir -p build/rtl && iverilog -g2012 -o build/rtl/sequencer.vvp benches/sequencer_cosim.sv rtl/sequencer.sv

logic:
	sh scripts/logic_bench.sh sequencer_tb sequencer_reset

# RECORDED CASES
# Run once and recorded, outside CI. The image case runs the first two seeds,
# the fewest that signoff sim takes.
tone-powerup: layout rtl
	signoff sim $(RECORDED) tone_powerup --corner $(CORNER) --out $(RECORDED_OUT)/tone_powerup

tone-cm: layout rtl
	signoff sim $(RECORDED) tone_cm --corner $(CORNER) --out $(RECORDED_OUT)/tone_cm

image-duty49: layout rtl
	signoff sim $(RECORDED) image_duty49 --corner tt --samples 2 -j $(JOBS) --out $(RECORDED_OUT)/image_duty49

driver: layout rtl
	signoff sim $(RECORDED) driver --corner $(CORNER) --out $(RECORDED_OUT)/driver_$(CORNER)

# The tap-error row's 8 seeds at the slow cold corner, where the part drains
# differ most.
walk-ss-cold: layout rtl
	signoff sim $(CONFIG) walk --corner ss_cold --samples 8 -j $(JOBS) --out $(RECORDED_OUT)/walk_ss_cold

# The driver bench again with every kit cell as extracted from its layout,
# because signoff sim keeps the kit's netlists, which have no junction areas.
KIT_CELLS := inv_1 inv_2 inv_4 nand2_1 nor2_1 a22o_1 a22o_2 a22o_4 o22a_2 o221ai_1
driver-drawn: driver
	for cell in $(KIT_CELLS); do signoff extract $(RECORDED) sky130_fd_sc_hd__$$cell || exit 1; done
	$(PYTHON) scripts/drawn_cells.py $(RECORDED_OUT)/driver_$(CORNER)/spec/driver/$(CORNER) build/extracted \
		$(RECORDED_OUT)/driver_drawn_$(CORNER)
	grep -E "^(overlap_ps|return_overlap_ps|dip_mv|glitch_lead_mv|glitch_lag_mv|idle_gap_lead_ps|idle_gap_lag_ps) " \
		$(RECORDED_OUT)/driver_drawn_$(CORNER)/run.log

# MODEL RECORDS
# The model's response, alias and image sweeps at the four locked corners, and
# its image rejection at the image row's seeds and conditions.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
model-records: layout
	for corner in $(MODEL_CORNERS); do echo $$corner; done | xargs -P $(JOBS) -I CORNER \
		signoff sim $(RECORDED) model_records --corner CORNER -j 1 --out $(RECORDED_OUT)/model_records_CORNER

model-image: layout
	signoff sim $(RECORDED) model_image --corner tt --samples 8 -j $(JOBS) --out $(RECORDED_OUT)/model_image

# The datasheet's response plot, from the model records above and the
# transistor figures of a whole-circuit sign-off run. CAPTION names both runs.
FIR_VALUES ?= build/signoff/gemtap/spec/values.csv
fir-plot:
	@test -n "$(CAPTION)" || { echo "fir-plot: give CAPTION, naming the records' and the sign-off's runs"; exit 1; }
	$(PYTHON) scripts/plot_fir_response.py $(RECORDED_OUT) $(FIR_VALUES) doc/fir_response.png --caption "$(CAPTION)"

# CROSSED CORNERS
# A failed run leaves its figures missing, which the table reports as missed.
crossed: layout rtl
	rm -rf $(CROSSED_OUT)
	mkdir -p $(CROSSED_OUT)
	for bench in $(CROSSED_BENCHES); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	xargs -P $(JOBS) -L 1 sh -c 'signoff sim $(CROSSED) $$0 --corner $$1 --out $(CROSSED_OUT)/$$0_$$1 \
		> $(CROSSED_OUT)/$$0_$$1.log 2>&1 || echo "$$0 at $$1: signoff sim did not pass, see its log"'
	$(PYTHON) scripts/crossed_table.py --config $(CROSSED) --runs $(CROSSED_OUT) \
		--benches "$(CROSSED_BENCHES)" --crossings "$(CROSSINGS)" --out doc/crossed_corners.rst

# DATASHEET PLOTS
# Each bench runs at tt, and its script draws the plot in doc/ from the run
# folder. The scripts need matplotlib, which CI does not install.
plots: plots-walk plots-noise

plots-walk: layout rtl
	signoff sim $(CONFIG) walk --corner tt -j $(JOBS) --out build/sim/walk
	$(PYTHON) scripts/walk_plot.py build/sim/walk --out doc/walk_levels.png

plots-noise: layout rtl
	signoff sim $(CONFIG) noise --corner tt -j $(JOBS) --out build/sim/noise
	$(PYTHON) scripts/noise_plot.py build/sim/noise --out doc/noise_contributors.png

# TESTS
check: test pending signoff

test: cases
	$(PYTHON) -m pytest -q tests

signoff: layout rtl
	signoff run $(CORE_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# GENERATED FILES
# The control levels come from simulating rtl/sequencer.sv in Icarus.
stimulus:
	$(PYTHON) scripts/stimulus.py --standard benches/stimulus
	$(PYTHON) scripts/stimulus.py --mode normal --windows 10 --clock-high-ps 4900 --retime --out benches/stimulus/normal_duty49.inc
	$(PYTHON) scripts/stimulus.py --mode normal --windows 5 --power-up-windows 10 --ramp-ps 1000000 \
		--out benches/stimulus/normal_powerup.inc

cases:
	$(PYTHON) tests/cases/make_cases.py

table:
	$(PYTHON) scripts/results_table.py build/signoff/gemtap/spec/table.md README.md \
		--runs build/signoff/gemtap/spec build/signoff/gemtap_core/spec --ci-log build/ci.log

clean:
	rm -rf build
