# convclock make targets; CORNER names a corner of signoff/convclock.limits.toml

CORNER ?= tt
WORD ?= 20.0
RATE ?= 5

# the project's own Python environment, made from the python3 on PATH (BASE_PYTHON), because
# a managed system Python refuses a pip install outside one (PEP 668)
BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
RUN = env PYTHONPATH=model $(PYTHON)
# the drawn prescaler's netlist, which every deck with the divider includes
EXTRACTED = build/extracted/prescaler.spice

# a recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

.PHONY: setup test blocks divider pump loop tuning bank-step noise crossings model drift layout layout-plot logic flow datasheet signoff clean

setup: $(INSTALLED) build/rtl/mash111.vvp

$(INSTALLED): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: $(INSTALLED) build/rtl/mash111.vvp $(EXTRACTED)
	$(RUN) -m pytest -q tests

build/rtl/mash111.vvp: rtl/mash111.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

blocks: $(INSTALLED) build/rtl/mash111.vvp $(EXTRACTED)
	$(RUN) -m convclock.benches blocks --corner $(CORNER)

# the divider's counts with its input stepped 1.95 to 2.10 GHz, at both temperature ends
divider: $(INSTALLED) build/rtl/mash111.vvp $(EXTRACTED)
	$(RUN) -m convclock.measure.divider_sweep --corner $(CORNER) --out build/divider/$(CORNER)

pump: $(INSTALLED)
	$(RUN) -m convclock.benches pump --corner $(CORNER)

loop: $(INSTALLED) build/rtl/mash111.vvp $(EXTRACTED)
	$(RUN) -m convclock.benches loop --corner $(CORNER) --plot doc/lock_$(CORNER).png

tuning: $(INSTALLED) $(EXTRACTED)
	$(RUN) -m convclock.measure.vco --corner $(CORNER) --out build/tuning/$(CORNER) --plot doc/tuning_$(CORNER).png

bank-step: $(INSTALLED) $(EXTRACTED)
	$(RUN) -m convclock.measure.bankstep --corner $(CORNER) --out build/bank_step/$(CORNER) --plot doc/bank_step_$(CORNER).png

noise: $(INSTALLED) $(EXTRACTED)
	$(RUN) -m convclock.noise --corner $(CORNER) --plot doc/noise_$(CORNER).png

# each block's shortest bench at the crossings, outside CI
crossings: $(INSTALLED) $(EXTRACTED)
	$(RUN) -m convclock.crossings --jobs $(or $(CONVCLOCK_JOBS),2)

# the benches, then the logic through the stock OpenROAD flow
logic: $(INSTALLED) $(EXTRACTED)
	$(RUN) -m convclock.logicbench $(if $(WINDOW_NS),--window-ns $(WINDOW_NS))
	bash flow/run.sh

flow: $(INSTALLED)
	bash flow/run.sh

# FITTED names a fitted.json; by default the corner's, which the blocks bench writes when it
# is missing. It is built only when missing, because the blocks bench takes about half an hour.
FITTED ?= build/blocks/$(CORNER)/fitted.json

build/blocks/%/fitted.json: | $(INSTALLED) build/rtl/mash111.vvp $(EXTRACTED)
	$(RUN) -m convclock.benches blocks --corner $*

model: $(FITTED) | $(INSTALLED)
	$(RUN) -m convclock.drift model --word $(WORD) --fitted $(FITTED)

drift: $(FITTED) | $(INSTALLED)
	$(RUN) -m convclock.drift drift --corner $(CORNER) --rate $(RATE) --fitted $(FITTED) \
		--plot doc/drift_$(CORNER).png --start-plot doc/coldstart_$(CORNER).png

# the prescaler drawn and extracted, then the loop on its extracted netlist
KLAYOUT = env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: loop

$(EXTRACTED): build/layout/prescaler.gds
	signoff extract signoff/convclock.toml prescaler

build/layout/prescaler.gds: layout/prescaler.py cells/prescaler.spice
	$(KLAYOUT) -r layout/prescaler.py -rd out=$@

layout-plot: build/layout/prescaler.gds
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd png=doc/layout_prescaler.png

# RUN_NAME says which run made the reports in build/signoff, since they do not record it.
# A missing report is made by a whole signoff run (about 40 minutes on 8 cores); a run that
# ends SIGNOFF FAIL still leaves its report, and the datasheet prints its verdict.
REPORTS = build/signoff/convclock/report.json build/signoff/prescaler/report.json

datasheet: $(INSTALLED) $(REPORTS)
	$(RUN) -m convclock.datasheet $(if $(RUN_NAME),--run "$(RUN_NAME)")

build/signoff/convclock/report.json: | $(INSTALLED) build/rtl/mash111.vvp $(EXTRACTED)
	signoff run signoff/convclock.toml || test -f $@

build/signoff/prescaler/report.json: | $(INSTALLED) $(EXTRACTED)
	signoff run signoff/prescaler.toml || test -f $@

signoff: $(INSTALLED)
	signoff run signoff/convclock.toml

clean:
	rm -rf build
