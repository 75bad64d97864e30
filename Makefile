# lowvolt_datasheet. `make` sets up .venv and characterises the default sample, then merges
# one Liberty per flavour x corner; `make test` runs the tests. Override the sample with e.g.
#   make CELLS=INVx2,NAND3xp33,AOI22xp5 FLAVOURS=R,L CORNERS=TT_700mV_25C,SS_630mV_100C
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD ?= build
CELLS ?= INVx2,NAND3xp33
FLAVOURS ?= R
CORNERS ?= TT_700mV_25C
NETLIST ?= pex
JOBS ?= $(shell nproc)

comma := ,
vt = $(patsubst R,RVT,$(patsubst L,LVT,$(patsubst SL,SLVT,$(1))))
MERGED := $(foreach c,$(subst $(comma), ,$(CORNERS)),$(foreach f,$(subst $(comma), ,$(FLAVOURS)),$(BUILD)/lib/lowvolt_asap7_$(call vt,$(f))_$(c).lib))
STAMP := $(BUILD)/.characterized.$(subst $(comma),-,$(CELLS)).$(subst $(comma),-,$(FLAVOURS)).$(subst $(comma),-,$(CORNERS)).$(NETLIST)

ALL_CELLS := INVx2,NAND2xp5,NOR2xp33,NAND3xp33,AOI22xp5,OAI211xp5,XNOR2xp5,MAJIxp5,FAx1,BUFx8
ALL_CORNERS := TT_700mV_25C,TT_500mV_25C,TT_350mV_25C,TT_150mV_25C,FF_770mV_0C,FF_500mV_0C,FF_350mV_0C,FF_150mV_0C,SS_630mV_100C,SS_500mV_100C,SS_350mV_100C,SS_150mV_100C

.PHONY: all setup characterize merge compare corners datasheet test unmet bench clean
all: merge

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

characterize: $(STAMP)
$(STAMP): $(VENV)/.done $(wildcard lowvolt/*.py lowvolt/templates/*.j2)
	OMP_WAIT_POLICY=passive $(PY) -m lowvolt characterize --cells $(CELLS) --flavours $(FLAVOURS) \
	  --corners $(CORNERS) --netlist $(NETLIST) --jobs $(JOBS) --out $(BUILD)
	touch $@

merge: $(MERGED)
# lowvolt_asap7_<VT>_<corner>.lib from build/lib/<corner>/<CELL>_ASAP7_75t_<F>.lib: only the
# cells that pass validation (verdicts and the reference's runs under build/validate); what
# is left out is printed and written to build/lib/lowvolt_asap7_<VT>_<corner>.left_out.md.
$(BUILD)/lib/lowvolt_asap7_%.lib: $(STAMP)
	vt=$(word 1,$(subst _, ,$*)); f=$${vt%VT}; corner=$*; corner=$${corner#*_}; \
	OMP_WAIT_POLICY=passive $(PY) -m lowvolt merge $@ $(BUILD)/lib/$$corner/*_ASAP7_75t_$$f.lib \
	  --build $(BUILD)/validate --jobs $(JOBS)

compare: merge
	$(PY) -m lowvolt compare --corner $(CORNERS) --flavours $(FLAVOURS) --lib-dir $(NETLIST)=$(BUILD)/lib \
	  --out $(BUILD)/reports

# Every cell, flavour and corner (36 merged libraries), then reports/corners.md.
corners: $(VENV)/.done
	$(MAKE) merge CELLS=$(ALL_CELLS) FLAVOURS=R,L,SL CORNERS=$(ALL_CORNERS)
	OMP_WAIT_POLICY=passive $(PY) -m lowvolt validate --corner $(ALL_CORNERS) --lib-dir $(BUILD)/lib \
	  --build $(BUILD)/validate --matrix reports/corners.md

# A PDF and PNGs per cell under $(BUILD)/datasheet from whatever Liberty lies under $(BUILD)/lib
# (missing corners are listed on the sheet).
datasheet: $(VENV)/.done
	$(PY) -m lowvolt datasheet --lib-dir $(BUILD)/lib --fit-dir $(BUILD)/fit/predicted --out $(BUILD)/datasheet

test: $(VENV)/.done
	$(PY) -m pytest -q -rs --durations=20

# Every figure not yet met and every part not yet built (unmet.toml), with its count of rows.
unmet: $(VENV)/.done
	@$(PY) -m lowvolt unmet

bench: $(VENV)/.done
	$(PY) bench/bench_characterize.py

clean:
	rm -rf $(BUILD)
