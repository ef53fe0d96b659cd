# skitile build

SHELL := /bin/bash
PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

.PHONY: all build test pytest signoff characterise characterise-cell sizing trace cell-stiff-output check-rings timing-capstack survey-matched clock-ring-stopped clean

all: build sizing

# A fault's copy of the project shares this environment, so it is made once and never remade by a newer timestamp.
$(VENV)/ready:
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: $(VENV)/ready
	$(PYTHON) -m skitile.build

# check the design point, run pytest and signoff, and fail when any fails
test: build
	status=0; \
	$(PYTHON) -m skitile.sizing --check || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run signoff/skitile.toml || status=1; \
	exit $$status

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/skitile.toml

# remake the switch and capacitor tables of skitile/data from the extracted cells, about 45 s on 8 cores
characterise: build
	$(PYTHON) -m skitile.characterise

# remake the converter cell's table of skitile/data at the design point's slowest clock, about 80 s on 8 cores
characterise-cell: build
	$(PYTHON) -m skitile.characterise --cell

# pick the converter's design point from those tables, write skitile/data/design_point.toml and print the summary
sizing: $(VENV)/ready
	$(PYTHON) -m skitile.sizing

# list every device of the converter cell with the library cell that holds it
trace: $(VENV)/ready
	$(PYTHON) -m skitile.trace

check-rings: build
	$(PYTHON) -m skitile.ringcheck

# time 1 us of the extracted power array, driven at 10 MHz through a switch, with each of ngspice's solvers
TIMING := build/timing
timing-capstack: build
	rm -rf $(TIMING) && mkdir -p $(TIMING)
	time $(SIGNOFF) extract signoff/skitile.toml capstack_power switch_n16 --to $(TIMING)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(TIMING)/.spiceinit
	@for solver in sparse klu; do \
	  { echo "* capstack timing study with the $$solver solver, tt, 27 C"; \
	    echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; echo ".temp 27"; \
	    echo ".include capstack_power.spice"; echo ".include switch_n16.spice"; echo ".options $$solver"; \
	    sed 1d benches/studies/capstack_timing.sp; } > $(TIMING)/$$solver.sp; \
	  (cd $(TIMING) && ngspice -b $$solver.sp > $$solver.log 2>&1) || exit 1; \
	  echo "$$solver: $$(grep -E '^top_(high|low)|Transient timepoints|Total analysis time' $(TIMING)/$$solver.log | tr -s ' ' | paste -sd ';')"; \
	done
	@echo "capstack_power: $$(grep -c '^X' $(TIMING)/capstack_power.spice) devices, $$(grep -c '^R' $(TIMING)/capstack_power.spice) resistors, $$(grep -c '^C' $(TIMING)/capstack_power.spice) capacitors"

# the kit's devices alone: gate voltage at 100 nA and a 1:4 mirror's error against L, at nine corners
SURVEY := build/survey
SURVEY_CORNERS := tt:27 tt:-40 tt:125 ss:-40 ss:125 ff:-40 ff:125 sf:-40 fs:-40
survey-matched:
	rm -rf $(SURVEY) && mkdir -p $(SURVEY)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(SURVEY)/.spiceinit
	@for corner in $(SURVEY_CORNERS); do \
	  process=$${corner%%:*}; temp=$${corner##*:}; \
	  { sed -n 1p benches/studies/matched_survey.sp; \
	    echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$process"; echo ".temp $$temp"; \
	    sed 1d benches/studies/matched_survey.sp; } > $(SURVEY)/$$process$$temp.sp; \
	  (cd $(SURVEY) && ngspice -b $$process$$temp.sp > $$process$$temp.log 2>&1) || exit 1; \
	  grep '^L=' $(SURVEY)/$$process$$temp.log | sed "s/^/$$process $$temp C: /"; \
	done

# the clock ring from its four starts, with the planned pair and with the two stronger pairs, at tt, 27 C
RING := build/studies/clock_ring_stopped
RING_PAIRS := planned pair=12 small_pair=1
clock-ring-stopped:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { echo "PDK_ROOT='$(PDK_ROOT)' holds no sky130A model library"; exit 1; }
	rm -rf $(RING) && mkdir -p $(RING)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(RING)/.spiceinit
	{ sed -n 1p benches/studies/clock_ring_stopped.sp; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  sed 1d benches/studies/clock_ring_stopped.sp; } > $(RING)/clock_ring_stopped.sp
	@for pair in $(RING_PAIRS); do \
	  for start in 0 1 2 3; do \
	    run=$$pair.start$$start; \
	    defines="-D start=$$start"; [ $$pair = planned ] || defines="$$defines -D $$pair"; \
	    (cd $(RING) && ngspice -b $$defines clock_ring_stopped.sp > $$run.log 2>&1) || { echo "$$run: ngspice failed, see $(RING)/$$run.log"; exit 1; }; \
	    grep -q '^edges = ' $(RING)/$$run.log || { echo "$$run: no edges in $(RING)/$$run.log"; exit 1; }; \
	    echo "$$run: $$(grep -E '^(start|end)_(p1|n1) = |^(diff_max|diff_min|edges|freq_mhz) = |^Transient analysis time' $(RING)/$$run.log | tr -s ' ' | paste -sd ';')"; \
	  done; \
	done

# the converter cell's schematic at tt, 27 C with VOUT held at 0.56 V and 0.58 V by a source
STIFF := build/studies/cell_stiff_output
cell-stiff-output: build
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || { echo "PDK_ROOT='$(PDK_ROOT)' holds no sky130A model library"; exit 1; }
	rm -rf $(STIFF) && mkdir -p $(STIFF)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(STIFF)/.spiceinit
	{ sed -n 1p benches/studies/cell_stiff_output.sp; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; echo ".temp 27"; \
	  echo ".include $(CURDIR)/build/spice/converter_cell.spice"; \
	  sed 1d benches/studies/cell_stiff_output.sp; } > $(STIFF)/cell_stiff_output.sp
	(cd $(STIFF) && ngspice -b cell_stiff_output.sp > run.log 2>&1) || { echo "ngspice failed, see $(STIFF)/run.log"; exit 1; }
	@grep -q '^at 0.58 V: output_ua = ' $(STIFF)/run.log || { echo "no output current in $(STIFF)/run.log"; exit 1; }
	@grep '^at 0\.5[68] V: ' $(STIFF)/run.log

clean:
	rm -rf build
