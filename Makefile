PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/lane.toml

.PHONY: all setup test lane plots signoff clean

# Nothing is compiled yet: the blocks are SPICE and the benches build their decks at run time
all:
	@echo "sources are SPICE and Python; nothing to compile"

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	$(SIGNOFF) sim $(CONFIG) lane_long --corner tt
	$(SIGNOFF) sim $(CONFIG) lane_short --corner tt
	$(SIGNOFF) sim $(CONFIG) channel
	$(PYTHON) -m benches.results_table build/signoff

# Plots from the last typical runs of make lane
RUNS = build/signoff
plots: setup
	$(PYTHON) -m benches.plot_channel $(RUNS)/lane.sim.channel/spec/channel/tt/channel_response.csv
	$(PYTHON) -m benches.plot_eye $(RUNS)/lane.sim.lane_long/spec/lane_long/tt/lane_long.txt doc/plots/eye_long_tt.png \
		--title "Long route at tt, slicer input (lane_long bench, schematic)"
	$(PYTHON) -m benches.plot_eye $(RUNS)/lane.sim.lane_short/spec/lane_short/tt/lane_short.txt doc/plots/eye_short_tt.png \
		--title "Short route at tt, slicer input (lane_short bench, schematic)"

signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
