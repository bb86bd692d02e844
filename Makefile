SHELL := /bin/bash
.DEFAULT_GOAL := startup

CONFIG   := signoff/xo16m.toml
CORNER   ?= tt
TEMP     ?=
VDD      ?=
BENCHES  ?= negres steady jitter bias_start squarer_start
VENV     := build/venv
PYTHON   := $(VENV)/bin/python

# Make exports a variable set on its command line to every recipe, and Icarus (like Python's
# tempfile) takes TEMP as its folder for temporary files, so TEMP=-20 stopped iverilog. The
# condition reaches signoff through its arguments instead.
unexport TEMP


# process to the corner of the same process and its resistor and capacitor skew
corner_name = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_cold,$(CORNER))))
at_list = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all rtl venv sim crossings records startup test layout lvs pex model datasheet logic flow clean

all: rtl

rtl: build/rtl/clkready.vvp

build/rtl/clkready.vvp: rtl/clkready.sv tb/clkready_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s clkready_cosim -o $@ $^

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

venv: $(PYTHON)

sim: rtl pex
	signoff sim $(CONFIG) $(BENCHES) --corner $(corner_name) $(at_list) --samples 0 --out build/sim

# every bench of the circuit at the crossings of the ranges, outside CI
CROSSING_BENCHES := negres steady supply jitter bias_start squarer_start squarer_swing startup power_ramp \
  no_crystal off gate_loop model

crossings: rtl pex $(PYTHON)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
	  --corner ff_hot_low,ss_cold_passive_low,ff_hot_passive_high --samples 0 -j 8 --out build/crossings

# start-up over 8 mismatch samples at ss_cold, and the swing against the crystal's loss; outside CI
RM_SWEEP := 120,160,180,200,250

records: rtl pex
	signoff sim benches/records.toml startup --corner ss_cold --samples 8 -j 8 --out build/records/mismatch
	signoff sim signoff/xo16m.toml steady --corner ss_cold,ss_hot --at rm=$(RM_SWEEP) --samples 0 -j 8 \
	  --out build/records/crystal

startup: rtl pex $(PYTHON)
	signoff sim $(CONFIG) startup --corner tt --out build/startup
	$(PYTHON) tools/plot_startup.py build/startup/spec/startup/tt/startup.txt doc/startup.png

test: rtl pex $(PYTHON)
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== minutes of each bench, faults included"; \
	python3 tools/bench_minutes.py $$(for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) ;; *) echo build/signoff/$$(basename $$config .toml);; esac; done) || status=1; \
	exit $$status

layout:
	@mkdir -p build/layout
	rm -f build/layout/xo_core.gds build/layout/xo_core.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/xo_core.tcl \
	  </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/xo_core.gds && test -s build/layout/xo_core.lef || \
	  { tail -20 build/layout/magic.log; echo "make layout: Magic wrote no GDS or LEF, see build/layout/magic.log" >&2; exit 1; }

lvs: layout
	signoff run signoff/xo_core.toml --only lvs

# magic's flat extraction, with its parallel fingers merged back into multi-finger devices for the
# whole-circuit benches of xo16m
pex: layout
	signoff extract signoff/xo_core.toml xo_core
	python3 tools/merge_fingers.py build/extracted/xo_core.spice build/layout/xo_core_extracted.spice

model: pex $(PYTHON)
	signoff sim $(CONFIG) model --corner tt --out build/model

# the tables of a whole sign-off run (made first if there are none), then steady at tt over supply and
# temperature for the curves
RUN := build/signoff/xo16m/spec

datasheet: rtl pex $(PYTHON)
	test -s $(RUN)/values.csv || signoff run $(CONFIG)
	signoff sim $(CONFIG) steady --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 --samples 0 -j 5 --out build/datasheet/supply
	signoff sim $(CONFIG) steady --corner tt --at temp=-20,5,27,55,85 --samples 0 -j 5 --out build/datasheet/temp
	$(PYTHON) tools/plot_model.py startup doc/startup_model.png $(RUN)/model/tt $(RUN)/model/ss_cold $(RUN)/model/ff_cold
	$(PYTHON) tools/plot_model.py scaled doc/model_vs_startup.png $(RUN)/model/tt $(RUN)/startup/tt/startup.txt \
	  >build/datasheet/scaled.txt
	$(PYTHON) tools/datasheet.py $(RUN) build/datasheet/supply/spec build/datasheet/temp/spec build/datasheet/scaled.txt \
	  doc/datasheet.rst doc/curves.png

logic:
	tb/logic.sh build/logic

flow:
	flow/run.sh build/flow

clean:
	rm -rf build
