# ============================================================================
# Makefile   build, benches and checks of the Alnair macro
# ============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/alnair.toml
CORE       := signoff/prescaler.toml
BAND       ?= 2
VCTRL      ?= 0.6
CORNER     ?= tt
BENCHES    ?=
TEMP       ?=

# signoff/alnair.toml runs the bench scripts with python3 from PATH
BENCH_PYTHON := python3
PACKAGES     := tools/packages.py

COSIM_DIR    := build/cosim
COSIM_LIB    := $(COSIM_DIR)/counters_cosim.so
RTL          := rtl/counters.sv rtl/counters_cosim.sv

# CORNER and TEMP name one of the locked corners
corner_name = $(strip \
  $(if $(filter tt,$(CORNER)),tt, \
  $(if $(filter ss,$(CORNER)),$(if $(filter -40,$(TEMP)),ss_cold,ss_hot), \
  $(if $(filter ff,$(CORNER)),ff_hot, \
  $(CORNER)))))

.PHONY: all cosim tb wake phase-noise crossings pytest signoff test gds layout model plots clean

all: cosim

# ----------------------------------------------------------------------------
# Counters for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source; with SystemVerilog sources
# it writes .so, which is renamed here
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module counters_cosim \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

tb: $(COSIM_LIB)
	$(BENCH_PYTHON) $(PACKAGES) --scripts benches/macro_post.py
	signoff sim $(CONFIG) macro --corner $(corner_name) --samples 0 \
	    --at band=$(BAND) --at vctrl=$(VCTRL) --at t_stop=312n

wake: $(COSIM_LIB)
	signoff sim $(CONFIG) macro --corner $(corner_name) --samples 0 | grep -E 'wake_ns|period_error|^row|macro'

phase-noise:
	mkdir -p runs
	signoff sim $(CONFIG) phase_noise --corner tt --samples 0 | tee runs/phase_noise.txt

# Each block's shortest bench at the crossings, outside CI; BENCHES narrows
# the run, e.g. BENCHES="vco_tuning standby"
crossings: $(COSIM_LIB)
	$(PYTHON) tools/crossings.py $(addprefix --bench ,$(BENCHES))

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

pytest:
	$(PYTHON) $(PACKAGES) --scripts tests/*.py
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM_LIB) gds
	$(BENCH_PYTHON) $(PACKAGES) --scripts benches/*.py flow/*.py
	signoff run $(CONFIG)
	signoff run $(CORE)

test: pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# The block schematics keep the wire loads of the core floorplan for the
# schematic runs of the macro. The drawn core is matched and extracted against
# copies without them, written here next to the GDS.
CORE_SPICE := prescaler div2_full div2_quad phase_sel tspc_div2

gds:
	$(PYTHON_EXE) $(PACKAGES) pya
	$(PYTHON_EXE) layout/prescaler.py
	mkdir -p build/lvs
	for block in $(CORE_SPICE); do grep -v cparasitic spice/$$block.spice > build/lvs/$$block.spice; done

layout: gds
	signoff run $(CORE) --only drawn

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# The counter testbench around the real-number model, ratio 1171 included;
# prints the ratio and the divided frequency from exact VCO edge counts
model:
	$(PYTHON) benches/counters.py --vctrl $(VCTRL) --band $(BAND) --work build/model

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

PLOTS  := build/plots
COMMIT  = $(shell git rev-parse --short HEAD)

plots: $(COSIM_LIB)
	$(PYTHON) $(PACKAGES) --scripts tools/plots.py
	rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 2 --out $(PLOTS)/model_tt
	signoff sim $(CONFIG) model --corner ss_cold --samples 0 -j 2 --out $(PLOTS)/model_ss_cold
	signoff sim $(CONFIG) macro --corner ss_cold --samples 0 --out $(PLOTS)/macro_ss_cold
	$(PYTHON) tools/plots.py tuning tt=$(PLOTS)/model_tt/spec/model/tt ss_cold=$(PLOTS)/model_ss_cold/spec/model/ss_cold \
	    --label "model bench at tt (solid) and ss_cold (dotted), commit $(COMMIT); markers transistors, lines model"
	$(PYTHON) tools/plots.py wake $(PLOTS)/macro_ss_cold --vdd 1.08 \
	    --label "macro bench, ss_cold, BAND 2, P = 4, S = 3, commit $(COMMIT)"

clean:
	rm -rf build
