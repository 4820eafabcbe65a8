# Baftrip build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

CONFIG = signoff/baftrip.toml
RTL = rtl/bor_deglitch.sv

.PHONY: all sim rtl test pytest signoff clean

all: build/bor_deglitch.sp

build/bor_deglitch.sp: $(RTL) scripts/synth_deglitch.tcl
	mkdir -p build
	yosys -q -c scripts/synth_deglitch.tcl -l build/synth.log > /dev/null

# Whole circuit at typical through a rail dip
sim: all
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) -m baftrip.events build/signoff/baftrip.sim.function/spec/function/tt/function.dat

rtl: all
	bash scripts/run_rtl_bench.sh

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
