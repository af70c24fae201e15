# ---------------------------------------------------------------------------
# Makefile    slicetimer builds, benches and tests
# ---------------------------------------------------------------------------

CORNER     ?= tt
CORNERS    := tt slow_cold fast_hot
SAMPLES    ?= 5
JOBS       ?= 2
CONFIG     := signoff/slicetimer.toml
CONFIGS    := $(wildcard signoff/*.toml)
LIMITS     := $(wildcard signoff/*.limits.toml)

SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS    := $(wildcard xschem/*.sym)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL        := rtl/readout.sv
COSIM      := build/rtl/readout.vvp
GENERATORS := front_end regulator ring

export PDK := ihp-sg13g2

.PHONY: all netlists rtl sim corners mc mc-chan wake check check-steps test-units test-logic test-schematics signoff \
        layout layout-picture drc lvs pex cal datasheet env clean

all: netlists rtl layout build/lvs/mgro_core.spice

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

env:
ifndef PDK_ROOT
	$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: $(PDK_ROOT)/ihp-sg13g2 does not exist" >&2; exit 1; }
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 1;; esac

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

netlists: env $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SYMBOLS) scripts/netlist.sh
	scripts/netlist.sh build/xschem $<

rtl: $(COSIM) build/rtl/readout_ready1.vvp

$(COSIM): $(RTL) benches/cosim/readout_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# chan starts from the running state, so its readout is ready after one capture
build/rtl/readout_ready1.vvp: $(RTL) benches/cosim/readout_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Preadout_cosim.READY_CAPTURES=1 -o $@ $^

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

sim: all
	signoff sim $(CONFIG) chan --corner $(CORNER) -D chan_jobs=3 -j 3

corners: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) chan --corner $$corner -D chan_jobs=3 -j 3 || exit 1; done

# fixed-seed mismatch at tt: disc (schematic), ring (extracted), sa_latch (schematic)
mc: all
	signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) -j $(JOBS)
	signoff sim $(CORE_TOML) ring_mismatch --corner tt --samples $(SAMPLES) -j $(JOBS)
	signoff sim $(CONFIG) latch_offset --corner tt --samples $(SAMPLES) -j $(JOBS)

# whole channel with mismatch, about 40 CPU minutes a sample
mc-chan: all
	signoff sim $(CONFIG) chan --corner tt --samples $(SAMPLES) -D chan_jobs=3 -j 3

wake: all
	signoff sim $(CONFIG) wake --corner $(CORNER)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

check:
	@python3 scripts/timed.py $(MAKE) --no-print-directory check-steps

check-steps: all test-schematics test-units test-logic signoff

# generated schematics must match their generators
test-schematics:
	@rm -rf build/generated && mkdir -p build/generated
	@for generator in $(GENERATORS); do \
	  python3 schematics/$$generator.py build/generated >/dev/null || exit 1; done
	@for sheet in build/generated/*.sch build/generated/*.sym; do \
	  cmp -s $$sheet xschem/$$(basename $$sheet) || { echo "error: xschem/$$(basename $$sheet) differs from its generator's output" >&2; exit 1; }; done
	@echo "generated schematics match: $(GENERATORS)"

test-units:
	python3 -m unittest discover -s tests -v

test-logic: build/rtl/readout_tb.vvp build/rtl/cosim_tb.vvp
	@for bench in readout_tb cosim_tb; do \
	  vvp -n build/rtl/$$bench.vvp | tee build/rtl/$$bench.log; \
	  grep -q '^failures = 0$$' build/rtl/$$bench.log || exit 1; done

build/rtl/readout_tb.vvp: $(RTL) tests/readout_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/cosim_tb.vvp: $(RTL) benches/cosim/readout_cosim.sv tests/cosim_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

signoff:
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== CPU time"; outs=""; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  out=build/signoff/$$(basename $$config .toml); \
	  if [ -d $$out/spec ]; then outs="$$outs $$out"; \
	  else echo "$$config ran no bench, so it has no CPU time"; fi; done; \
	python3 scripts/cputime.py $$outs
	@echo "== signoff/pending"; cat signoff/pending

# ---------------------------------------------------------------------------
# Layout of the MGRO core
# ---------------------------------------------------------------------------

MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_TOML := signoff/mgro_core.toml
PYTHON_EXE ?= python3

layout: env build/layout/mgro_core.gds

build/layout/mgro_core.gds: layout/mgro_core.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mgro_core.tcl > build/layout/mgro_core.log 2>&1 \
	  || { tail -20 build/layout/mgro_core.log >&2; exit 1; }
	@test -s $@ || { echo "error: magic wrote no $@ (see build/layout/mgro_core.log)" >&2; exit 1; }

# the drawn wiring replaces the estimated wire capacitors, so LVS sees none
build/lvs/mgro_core.spice: build/xschem/mgro_core.spice
	@mkdir -p $(dir $@)
	awk '!/^C(W[0-8]|EN|ENB|PARK|PARKB) /' $< > $@

# committed picture, remade by hand after a layout change
layout-picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mgro_core.gds doc/mgro_core_layout.png 1600

drc: layout
	signoff run $(CORE_TOML) --only drc

lvs: layout build/lvs/mgro_core.spice
	signoff run $(CORE_TOML) --only lvs

pex: layout build/lvs/mgro_core.spice
	signoff run $(CORE_TOML) --only pex

# ---------------------------------------------------------------------------
# Not built yet
# ---------------------------------------------------------------------------

cal:
	@echo "error: the calibration controller and the model are not built yet, so 'cal' cannot run (see signoff/pending)" >&2; exit 1

datasheet:
	@echo "error: the datasheet generator is not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
