# Auto-zeroed loop filter on IHP SG13G2

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

.PHONY: all sizing rtl wake test unit rtl-test signoff clean

all: sizing rtl wake

build/spice/.spiceinit:
	mkdir -p $(@D)
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set norefvalue"; \
	  for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"; \
	} > $@

# gm/ID tables and device sizes
build/sizing/gmid.log: sizing/gmid.sp build/spice/.spiceinit
	mkdir -p $(@D)
	cd $(@D) && ngspice -b $(CURDIR)/sizing/gmid.sp > gmid.log 2>&1
	grep -q '^row ' $@

sizing: build/sizing/gmid.log
	$(PYTHON) sizing/size.py build/sizing/gmid.log

# sequencer for d_cosim
rtl: build/rtl/lf_sequencer.vvp

build/rtl/lf_sequencer.vvp: rtl/lf_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# wake step at the typical corner, 0.6 V held
wake: rtl
	$(SIGNOFF) sim signoff/azlf.toml wake --corner typ_1p20V_25C --samples 0 --at vhold=0.6 --out build/wake

test: unit rtl-test signoff

unit: build/sizing/gmid.log
	$(PYTHON) -m pytest -q tests

rtl-test: rtl
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/smoke.vvp tests/rtl/lf_sequencer_smoke.sv rtl/lf_sequencer.sv
	vvp -n build/rtl/smoke.vvp

signoff: rtl
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

clean:
	rm -rf build
