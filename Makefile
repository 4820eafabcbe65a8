# Baftrip build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

CONFIG = signoff/baftrip.toml
BLOCKS = signoff/divider.toml signoff/preamp.toml signoff/latch.toml signoff/bias.toml signoff/clockgen.toml \
  signoff/clockwatch.toml signoff/core.toml
RTL = rtl/bor_deglitch.sv
DRAWN = divider preamp latch bias clockgen clockwatch core
GDS = $(foreach block,$(DRAWN),build/layout/bor_$(block).gds)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: step-compare all layout pictures datasheet sim sim-function rtl flow test pytest signoff clean trip-compare step-phase crossings cosim divider-coupling divider-fill-probe

all: build/bor_deglitch.sp build/bor_deglitch_released.ic cosim layout

# Blocks drawn from the kit's PCells, one script a block
layout: $(GDS)

# The kit's PCell library writes and removes fixed file names in the temporary directory while it
# loads, so each drawing run gets its own, or two builds at once (as the faults check runs them)
# remove each other's files.
build/layout/%.gds: layout/%.py layout/common.py
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r $<

build/layout/bor_core.gds: $(filter-out layout/bor_core.py,$(wildcard layout/bor_*.py))

build/bor_deglitch.sp: $(RTL) scripts/synth_deglitch.tcl
	mkdir -p build
	yosys -q -c scripts/synth_deglitch.tcl -l build/synth.log > /dev/null

build/bor_deglitch_released.ic: build/bor_deglitch.sp baftrip/released.py
	$(PYTHON) -m baftrip.released $< $@

# Deglitch counter as event-driven logic for ngspice's d_cosim (step, ramp and fall benches)
# The counter's d_cosim delay is the kit flip-flop's clock-to-Q at typical and a light load.
cosim: build/bor_deglitch_cosim.vvp build/bor_deglitch_cosim.model

build/bor_deglitch_cosim.vvp: bench/bor_deglitch_cosim.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ bench/bor_deglitch_cosim.sv $(RTL)

# ngspice lowers the case of the d_cosim path, so a path with capitals would load no logic.
build/bor_deglitch_cosim.model: build/bor_deglitch_cosim.vvp
	@case "$(CURDIR)" in *[A-Z]*) \
	  echo "error: ngspice lowers the case of the d_cosim path, so $(CURDIR) must have no capitals" >&2; \
	  exit 1;; esac
	printf '%s\n' '* Written by make cosim' \
	  '.model counter_logic d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"] delay=200p' > $@

# Layout pictures in doc/, drawn from the GDS
PYTHON_EXE ?= python3
COUNTER_GDS = build/flow/results/ihp-sg13g2/bor_deglitch/base/6_final.gds

pictures: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/bor_$$cell.gds bor_$$cell doc/layout-$$cell.png; \
	done
	test -f $(COUNTER_GDS) || bash flow/run_flow.sh
	$(PYTHON_EXE) scripts/layout_png.py $(COUNTER_GDS) bor_deglitch doc/layout-counter.png

# Trip point of the extracted core at typical, decision by decision (under a minute on one core)
sim: all
	bash scripts/sim_trip.sh

# Datasheet plots in doc/, from the run folder of a whole sign-off and a run of the model bench
DATASHEET_RUN ?= build/signoff/baftrip
DATASHEET_MODEL_RUN ?= $(DATASHEET_RUN)
DATASHEET_RUN_NAME ?= $(error name the run, for example DATASHEET_RUN_NAME="signoff run of COMMIT")

datasheet: pictures
	PYTHONPATH=. $(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) "$(DATASHEET_RUN_NAME)" doc $(DATASHEET_MODEL_RUN)

# Whole circuit at typical through the function sequence (about 11 CPU minutes)
sim-function: all
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) -m baftrip.events build/signoff/baftrip.sim.function/spec/function/tt/function.dat

rtl: all
	bash scripts/run_rtl_bench.sh

# Deglitch counter through the kit's OpenROAD flow
flow:
	bash flow/run_flow.sh

pytest: all
	$(PYTHON) -m pytest -q tests

# Each run's user and system time is its CPU cost, which CI prints beside one reference trip run
# at typical, because the same work costs over twice as much on some machines as on others.
signoff: all
	@mkdir -p build/cpu
	/usr/bin/time -v -o build/cpu/reference-trip.txt $(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 0 \
	  --out build/signoff/reference-trip
	@status=0; for config in $(BLOCKS) $(CONFIG); do \
	  /usr/bin/time -v -o build/cpu/$$(basename $$config .toml).txt $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "CPU time of the sign-off runs (GNU time):"; \
	$(PYTHON) scripts/cpu_summary.py build/cpu reference-trip $(foreach config,$(BLOCKS) $(CONFIG),$(basename $(notdir $(config)))) \
	  || status=1; \
	exit $$status

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Sweeps outside CI, recorded in doc/
SWEEPS = sweeps/sweeps.toml
CROSSINGS = ss_m40_typ ss_85_typ ff_85_low ff_m40_low tt_wcs tt_bcs ss_bcs ff_wcs
STEP_PHASES = 1.45u,1.5u,1.6u,1.7u,1.8u,1.85u,1.88u,1.9u,1.905u,1.91u,1.915u,1.92u,1.94u,1.96u,1.98u,2u,2.02u,2.05u,2.1u,2.2u,2.3u,2.4u

# Trip by bisection against the 1 mV/us ramp, three samples at each corner
trip-compare: all
	$(SIGNOFF) sim $(SWEEPS) trip trip_ramp --corner tt,ss_cold,ff_hot --samples 3 --out build/sweeps/trip-compare

# Step start over one clock around the strobe at 2 us, slow and cold, no mismatch
step-phase: all
	$(SIGNOFF) sim $(SWEEPS) step --corner ss_cold --samples 0 --at tstep=$(STEP_PHASES) --out build/sweeps/step-phase

# Step on the first samples at ss_cold, event-driven counter released against kit-cell counter
# from reset, recorded in the event-driven counter note
STEP_COMPARE_SAMPLES ?= 4

step-compare: all
	$(SIGNOFF) sim $(SWEEPS) step step_cells --corner ss_cold --samples $(STEP_COMPARE_SAMPLES) \
	  --out build/sweeps/step-compare
	$(PYTHON) scripts/step_compare.py build/sweeps/step-compare

# Each block's shortest bench at the corner crossings
crossings: all
	@status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim $(SWEEPS) startup stability divider latch clockwatch trip step --corner $$corner --samples 0 \
	    --out build/sweeps/crossings/$$corner || status=1; \
	done; exit $$status

# Divider's zero at typical with each group of extracted couplings scaled by -20% and +20%,
# recorded in the divider layout note
DIVIDER_COUPLING = build/divider-coupling

divider-coupling: all
	$(SIGNOFF) extract signoff/divider.toml bor_divider
	$(SIGNOFF) sim signoff/divider.toml divider --corner tt --out $(DIVIDER_COUPLING)/signoff
	$(PYTHON) -m baftrip.divider_coupling build/extracted/bor_divider.spice \
	  $(DIVIDER_COUPLING)/signoff/spec/divider/tt/header.spice $(DIVIDER_COUPLING)

# Two TopMetal1 strips and the divider extracted by Magic with and without the no-fill markers,
# each divider through the same scaled-coupling run, recorded in the no-fill marker note
FILL_PROBE = build/fill-probe

divider-fill-probe: divider-coupling
	$(PYTHON_EXE) scripts/fill_marker_probe.py
	for view in marked open; do \
	  $(PYTHON) -m baftrip.divider_coupling $(FILL_PROBE)/bor_divider_$$view.spice \
	    $(DIVIDER_COUPLING)/signoff/spec/divider/tt/header.spice $(FILL_PROBE)/$$view || exit 1; \
	done

clean:
	rm -rf build
