PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lane.toml
JOBS ?= $(shell nproc)

.PHONY: all rtl setup test lane wire-loads crossed-corners training-shifts plots plots-corners signoff clean FORCE

# The blocks are SPICE and the benches write their decks at run time, so only the logic is built
all: rtl

# Icarus elaborates both dies and Yosys's SystemVerilog front end reads each top
RTL = $(shell cat rtl/sources.f)
rtl: build/rtl/viepp.vvp
build/rtl/viepp.vvp: rtl/sources.f $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -f rtl/sources.f
	TMPDIR=/tmp yosys -q -p "read_slang -f rtl/sources.f --top viepp_tx; hierarchy -check -top viepp_tx"
	TMPDIR=/tmp yosys -q -p "read_slang -f rtl/sources.f --top viepp_rx; hierarchy -check -top viepp_rx"

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Both routes side by side at the plain loads, then the channel. The table is printed
# whatever signoff says of the rows; it fails only on a run that did not finish or a wrong bit.
LANE_RUNS = build/signoff/lane.tt
lane: setup
	@$(PYTHON) -m benches.wire_loads lane-plan --jobs $(JOBS)
	-$(SIGNOFF) sim $(CONFIG) lane_long lane_short channel --corner tt --at wire_scale=1 -j $(JOBS) --out $(LANE_RUNS)
	$(PYTHON) -m benches.results_table $(LANE_RUNS)

# Both lanes at tt, ss_hot and ss_cold with every wire load doubled, against the plain loads,
# recorded in doc/wire_loads.rst. PLAIN=build/signoff/lane takes the plain-load runs from a
# whole sign-off run in place of running them.
WIRE_RUNS = build/wire_loads
wire-loads: setup
	$(PYTHON) -m benches.wire_loads sweep --jobs $(JOBS) --out $(WIRE_RUNS) --record doc/wire_loads.rst \
		--signoff $(SIGNOFF) $(if $(PLAIN),--plain $(PLAIN)) --command "make wire-loads$(if $(PLAIN), PLAIN=$(PLAIN))"

# Every block bench, the model and both lanes once at each crossing of the specification's
# ranges that the locked corners leave out. The crossings are corners of a copy of the
# sign-off configuration under build/, so CI never runs them. signoff prints each row's
# verdict, and each crossing's log is kept beside its runs. The results are recorded in
# doc/crossed_corners.rst.
CROSSED_RUNS = build/crossed
CROSSED_CONFIG = $(CROSSED_RUNS)/crossed.toml
CROSSED_BENCHES = tx_pulse deskew clock_skew slicer_latch divider_phase slicer_offset slicer_decision \
	trim_settle model lane_long lane_short
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossed_corners.toml)
crossed-corners: setup
	@echo "$(words $(CROSSED_BENCHES)) benches at $(words $(CROSSINGS)) crossings, about 26 CPU minutes a crossing\
	 (two lanes, trim_settle and deskew are most of it), one crossing at a time on $(JOBS) cores"
	@mkdir -p $(CROSSED_RUNS)
	{ sed '1a name = "crossed"' $(CONFIG); echo; cat benches/crossed_corners.toml; } > $(CROSSED_CONFIG)
	@$(MAKE) --no-print-directory $(CROSSINGS:%=$(CROSSED_RUNS)/%.log)

# A crossing whose rows fail still writes its log, so the others run on
$(CROSSED_RUNS)/%.log: FORCE
	-$(SIGNOFF) sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $* -j $(JOBS) --out $(CROSSED_RUNS)/$* > $@ 2>&1
	@grep -E "^row " $@ | grep -v ", met " || true
	@tail -n 1 $@

FORCE:

# Training of the RTL on the model at every clock shift over one UI, on each parameter set that
# a whole sign-off run or make lane left under build/signoff (SETS names others). A training that
# crashes fails the target, and a shift that trains badly is listed in the table. The results
# are recorded in doc/training_shifts.rst.
STEP ?= 0.25
SHIFT_RUNS = build/training_shifts
training-shifts: setup
	$(PYTHON) -m benches.training_shifts $(SETS) --step-ps $(STEP) --jobs $(JOBS) --out $(SHIFT_RUNS)

# Plots from the last typical runs of make lane
RUNS = $(LANE_RUNS)/spec
plots: setup
	$(PYTHON) -m benches.plot_channel $(RUNS)/channel/tt_wire_scale_1.0/channel_response.csv
	$(PYTHON) -m benches.plot_eye $(RUNS)/lane_long/tt_wire_scale_1.0/lane_long.txt doc/plots/eye_long_tt.png \
		--title "Long route at tt, slicer input (lane_long bench, schematic)"
	$(PYTHON) -m benches.plot_eye $(RUNS)/lane_short/tt_wire_scale_1.0/lane_short.txt doc/plots/eye_short_tt.png \
		--title "Short route at tt, slicer input (lane_short bench, schematic)"

# Slow-corner eyes and the model's bathtubs, from the run folders of the last whole sign-off run
WHOLE = build/signoff/lane/spec
CORNERS = tt ss_hot ss_cold ff_cold
plots-corners: setup
	$(PYTHON) -m benches.plot_eye $(WHOLE)/lane_long/ss_hot/lane_long.txt doc/plots/eye_long_ss_hot.png \
		--title "Long route at ss_hot, slicer input (lane_long bench, schematic)"
	$(PYTHON) -m benches.plot_eye $(WHOLE)/lane_long/ss_cold/lane_long.txt doc/plots/eye_long_ss_cold.png \
		--title "Long route at ss_cold, slicer input (lane_long bench, schematic)"
	$(PYTHON) -m benches.plot_eye $(WHOLE)/lane_short/ss_hot/lane_short.txt doc/plots/eye_short_ss_hot.png \
		--title "Short route at ss_hot, slicer input (lane_short bench, schematic)"
	$(PYTHON) -m benches.plot_eye $(WHOLE)/lane_short/ss_cold/lane_short.txt doc/plots/eye_short_ss_cold.png \
		--title "Short route at ss_cold, slicer input (lane_short bench, schematic)"
	$(PYTHON) -m benches.plot_bathtub doc/plots/bathtub_long.png --route long \
		$(foreach corner,$(CORNERS),--run $(WHOLE)/lane_long/$(corner) --label $(corner)) \
		--title "Long route bathtub from the model, block benches of each lane_long run"

signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
