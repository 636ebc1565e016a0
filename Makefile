# StackSRAM build and checks

PYTHON ?= python3
CONFIG := signoff/stacksram.toml
PATTERNS := $(wildcard tests/cases/*.ops)
VECTORS := $(patsubst tests/cases/%.ops,build/vectors/%.vec,$(PATTERNS))
RTL := rtl/ctrl_cosim.sv rtl/ctrl.sv

GDS := build/gds/ls_up.gds build/gds/ls_dn.gds

.PHONY: all build layout picture test signoff check demo crossing corners clean

all: build

# Controller image for d_cosim
build/ctrl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -s ctrl_cosim -o $@ $(RTL)

# Pin patterns for d_source
build/vectors/%.vec: tests/cases/%.ops stacksram/patterns.py
	$(PYTHON) -m stacksram.patterns $< $@

# Crossing pair layout
$(GDS) &: layout/crossing.py
	$(PYTHON) layout/crossing.py

layout: $(GDS)

# Picture of the drawn pair for the documents (committed)
picture: $(GDS) layout/picture.py
	$(PYTHON) layout/picture.py build/gds doc/images/crossing_layout.png

build: build/ctrl.vvp $(VECTORS) $(GDS)

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run -j 5 signoff/crossing.toml
	signoff run -j 7 $(CONFIG)

check: build test signoff

# One write and read pass of the macro at the typical corner
demo: build
	signoff sim $(CONFIG) function --corner tt --out build/demo
	grep readback build/demo/spec/function/tt/post.log

# Every crossing testbench at every locked corner
CORNERS := tt ss ff sf fs
EDGES := 1e-12 3e-10 1e-9 3e-9 1e-8 3e-8 1e-7
crossing: build
	for corner in $(CORNERS); do \
	  for bench in crossing crossing_flat crossing_charge; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out build/crossing/$$bench-$$corner || exit 1; \
	  done; \
	  for edge in $(EDGES); do \
	    signoff sim $(CONFIG) crossing_edge --corner $$corner --at edge=$$edge --out build/crossing/edge-$$corner-$$edge || exit 1; \
	  done; \
	done
	signoff sim $(CONFIG) crossing_mismatch --corner ss --samples 10 --out build/crossing/mismatch-ss

# Shortest benches at the crossings of the supply, temperature and passive ranges
# Slow and cold is the ss corner of the sign-off; the others are in benches/corners.toml.
corners: build
	signoff sim benches/corners.toml crossing crossing_flat crossing_edge checker startup offset \
	  --corner ss,ff_low_hot,ss_rc_low,ff_rc_high,ss_high_cold -j 7 --out build/corners

clean:
	rm -rf build
