# Auto-zeroed loop filter on IHP SG13G2

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS ?= $(shell nproc)
COMMA := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

.PHONY: all sizing rtl wake layout layout-png test unit rtl-test signoff crossings flow budget wake-noise clean

all: sizing rtl layout wake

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

# sequencer for d_cosim, compiled by Verilator into a library that ngspice steps directly
rtl: build/rtl/lf_sequencer_vl.so

build/rtl/lf_sequencer_vl.so: rtl/lf_sequencer_vl.v rtl/lf_sequencer.sv
	rm -rf build/rtl/vlnggen && mkdir -p build/rtl/vlnggen
	cd build/rtl/vlnggen && ngspice vlnggen $(CURDIR)/rtl/lf_sequencer_vl.v $(CURDIR)/rtl/lf_sequencer.sv > vlnggen.log 2>&1
	mv build/rtl/vlnggen/lf_sequencer_vl.so $@

# op-amp core layout from the kit's PCells
layout: build/gds/lf_opamp_core.gds

build/gds/lf_opamp_core.gds: layout/lf_opamp_core.py
	$(LAYOUT_PYTHON) layout/lf_opamp_core.py

# layout picture for the documents
layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py

# wake step at the typical corner, 0.6 V held
wake: rtl layout
	$(SIGNOFF) sim signoff/azlf.toml wake --corner typ_1p20V_25C --samples 0 --at vhold=0.6 --out build/wake

test: unit rtl-test signoff

unit: build/sizing/gmid.log
	$(PYTHON) -m pytest -q tests

rtl-test: rtl
	mkdir -p build/rtl
	SIGNOFF_DIR=$(CURDIR)/build/rtl $(PYTHON) benches/sequencer.py

signoff: rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

# shortest benches at the crossings of the ranges, outside CI
CROSSINGS_CONFIG := crossings/azlf_crossings.toml
CROSSINGS_ENDS := ss_1p08V_m40C_bcs,ff_1p08V_85C,ff_1p32V_85C_wcs
CROSSINGS_ALL := $(CROSSINGS_ENDS),sf_1p20V_25C,fs_1p20V_25C

# run one group and keep its command line at the top of its log
# A missed row makes signoff sim exit 1, so the recipe goes on and collect.py judges the logs.
define crossings_group
	echo '$$ $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(2) --corner $(3) --samples 0 $(4) -j $(JOBS) --out build/crossings/$(1)' > build/crossings/$(1).log
	-$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(2) --corner $(3) --samples 0 $(4) -j $(JOBS) --out build/crossings/$(1) >> build/crossings/$(1).log 2>&1
endef

crossings: rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	touch build/crossings/started
	$(call crossings_group,ends,phases switch_ron loop autozero current,$(CROSSINGS_ENDS),)
	$(call crossings_group,pump_increment,pump pump_offset pump_charge first_pulse x_leakage increment,$(CROSSINGS_ALL),)
	$(call crossings_group,wake,wake,$(CROSSINGS_ALL),--at vhold=0.4$(COMMA)0.6$(COMMA)0.8)
	$(PYTHON) crossings/collect.py build/crossings doc/crossings_table.rst

# error budget from the model bench at every corner, outside CI
BUDGET_CORNERS := typ_1p20V_25C slow_1p08V_m40C fast_1p32V_85C

budget: rtl layout
	rm -rf build/budget
	for corner in $(BUDGET_CORNERS); do \
	  $(SIGNOFF) sim signoff/azlf.toml model --corner $$corner --samples 0 --out build/budget/$$corner -j 1 \
	    > build/budget-$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) model/budget.py build/budget doc/error_budget_table.rst

# wake step with a seeded noise source at the op-amp input, ten seeds against the model, outside CI
WAKE_NOISE_CONFIG := wake_noise/azlf_wake_noise.toml
WAKE_NOISE_POINT := --corner typ_1p20V_25C --samples 0
WAKE_NOISE_SEEDS := 1$(COMMA)2$(COMMA)3$(COMMA)4$(COMMA)5$(COMMA)6$(COMMA)7$(COMMA)8$(COMMA)9$(COMMA)10

build/wake_noise/netlist/wake.sp: wake_noise/netlist.py wake_noise/source.py cells/lf_core.spice cells/lf_top.spice cells/lf_opamp_core.spice benches/wake.sp
	$(PYTHON) -m wake_noise.netlist $(@D)

# run one group and keep its command line at the top of its log
define wake_noise_group
	echo '$$ $(SIGNOFF) sim $(WAKE_NOISE_CONFIG) $(2) $(strip $(WAKE_NOISE_POINT) $(3)) -j $(4) --out build/wake_noise/$(1)' > build/wake_noise/$(1).log
	$(SIGNOFF) sim $(WAKE_NOISE_CONFIG) $(2) $(strip $(WAKE_NOISE_POINT) $(3)) -j $(4) --out build/wake_noise/$(1) >> build/wake_noise/$(1).log 2>&1
endef

wake-noise: rtl layout build/wake_noise/netlist/wake.sp
	rm -rf build/wake_noise/seeds build/wake_noise/zero build/wake_noise/model build/wake_noise/*.log
	$(call wake_noise_group,seeds,wake_noise,--at noise_seed=$(WAKE_NOISE_SEEDS) --at vhold=0.6,$(JOBS))
	$(call wake_noise_group,zero,wake_noise,--at noise_seed=1 --at noise_scale=0 --at vhold=0.6,1)
	$(call wake_noise_group,model,noise_model,,1)
	$(PYTHON) wake_noise/collect.py build/wake_noise doc/noise_transient_table.rst

# run the sequencer through the kit's stock OpenROAD flow, outputs under build/flow/run
flow:
	$(PYTHON) flow/run.py build/flow/run

# datasheet figures from one sign-off run and its model record
PLOTS_VALUES ?= build/signoff/azlf/spec/values.csv
PLOTS_MODEL ?= build/signoff/azlf/spec/model/typ_1p20V_25C/model.json
PLOTS_RUN ?= signoff run signoff/azlf.toml

.PHONY: plots
plots:
	$(PYTHON) doc/plots.py --values $(PLOTS_VALUES) --model $(PLOTS_MODEL) --run "$(PLOTS_RUN)"

clean:
	rm -rf build
