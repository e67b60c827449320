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
	$(PYTHON) -m model.results_table build/signoff

signoff: setup
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
