SHELL := /bin/bash
CORNER ?= tt
GDS ?= $(foreach cell,okeba_core okeba_bias okeba_fbnet okeba_mfb okeba_iq,build/layout/$(cell).gds)
BENCHES := dc ac noise loop tran startup icmr model chain_startup chain_ac chain_noise chain_loop chain_tran pair_dc pair_irr rejection swing

# PYTHON ENVIRONMENT
# The venv is kept outside the repository because the sign-off tool copies the
# project tree for its fault runs. A python3 without the venv module (a pyenv
# build, for example) hands the job to the system interpreter.
OKEBA_VENV ?= $(or $(XDG_CACHE_HOME),$(HOME)/.cache)/okeba-venv
BASE_PYTHON ?= $(shell python3 -c 'import ensurepip, venv' 2>/dev/null && echo python3 || echo /usr/bin/python3)
PYTHON := $(OKEBA_VENV)/bin/python3
VENV_READY := $(OKEBA_VENV)/requirements.txt

# The sign-off tool calls python3 by name for the post-processing.
SIM_PATH := $(OKEBA_VENV)/bin:$(PATH)

.PHONY: test sim signoff rules venv layout layout-png model datasheet ratio noise-parts trade correction currents headroom crossings chain-crossings rppd-mismatch wiring clean

test: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# Every bench runs even after a failure, and the misses are listed at the end. SIM_JOBS benches
# run at once, each on one core (one bench alone takes every core), and their logs are printed in
# order once all have ended.
SIM_JOBS ?= 1
sim: $(VENV_READY) layout model
	@mkdir -p build/sim/$(CORNER); rm -f build/sim/$(CORNER)/*.status; \
	printf '%s\n' $(BENCHES) | PATH="$(SIM_PATH)" xargs -P $(SIM_JOBS) -I BENCH sh -c \
		'signoff sim signoff/okeba.toml BENCH --corner $(CORNER) --samples 0 $(if $(filter 1,$(SIM_JOBS)),,-j 1) </dev/null \
			>build/sim/$(CORNER)/BENCH.log 2>&1; echo $$? >build/sim/$(CORNER)/BENCH.status'; \
	failed=(); \
	for bench in $(BENCHES); do \
		echo "=== signoff sim $$bench --corner $(CORNER)"; \
		cat build/sim/$(CORNER)/$$bench.log; \
		[[ $$(cat build/sim/$(CORNER)/$$bench.status 2>/dev/null) == 0 ]] || failed+=($$bench); \
	done; \
	echo; \
	if (( $${#failed[@]} )); then \
		echo "Missed or failed at $(CORNER): $${failed[*]}"; \
		for bench in "$${failed[@]}"; do \
			grep -h -v -E '^(row .*, met |Not a sign-off)' build/sim/$(CORNER)/$$bench.log | sed 's/^/  /'; \
		done; \
		exit 1; \
	fi; \
	echo "Every bench ran and every row was met at $(CORNER)"

# LAYOUT
# KLAYOUT_HOME keeps the run clear of a personal KLayout setup and lets it work with an empty HOME.
# The kit's PCell library writes a file of a fixed name into the temporary folder as it loads and
# then removes it, so two trees drawing at once (signoff's fault copies) each get their own.
KLAYOUT_RUN = KLAYOUT_HOME="$(CURDIR)/build/layout/klayout" TMPDIR="$(CURDIR)/build/layout/tmp" \
	KLAYOUT_PATH="$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout" klayout -zz

layout:
	@command -v klayout >/dev/null || { echo "error: klayout is not installed or not on PATH" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: PDK_ROOT must point at a folder that contains ihp-sg13g2" >&2; exit 1; }
	mkdir -p build/layout/klayout build/layout/tmp
	$(KLAYOUT_RUN) -rd output=build/layout/okeba_core.tmp.gds -r layout/okeba_core.py
	mv build/layout/okeba_core.tmp.gds build/layout/okeba_core.gds
	$(KLAYOUT_RUN) -rd output=build/layout/okeba_bias.tmp.gds -r layout/okeba_bias.py
	mv build/layout/okeba_bias.tmp.gds build/layout/okeba_bias.gds
	$(KLAYOUT_RUN) -rd output=build/layout/okeba_fbnet.tmp.gds -r layout/okeba_fbnet.py
	mv build/layout/okeba_fbnet.tmp.gds build/layout/okeba_fbnet.gds
	$(KLAYOUT_RUN) -rd output=build/layout/okeba_mfb.tmp.gds -r layout/okeba_mfb.py
	mv build/layout/okeba_mfb.tmp.gds build/layout/okeba_mfb.gds
	$(KLAYOUT_RUN) -rd output=build/layout/okeba_iq.tmp.gds -rd lef=build/layout/okeba_iq.lef -r layout/okeba_iq.py
	mv build/layout/okeba_iq.tmp.gds build/layout/okeba_iq.gds

# The picture in doc/ is committed, so it is only made on request.
layout-png: layout
	$(KLAYOUT_RUN) -rd gds=build/layout/okeba_core.gds -rd png=doc/okeba_core_layout.png -r layout/picture.py
	$(KLAYOUT_RUN) -rd gds=build/layout/okeba_iq.gds -rd png=doc/okeba_iq_layout.png -rd width=1200 -rd height=560 -r layout/picture.py

# SIGN-OFF
# Every configuration runs even after another fails. The commit goes into each run folder after
# its run, because signoff empties that folder first. JOBS=N is passed to signoff run -j.
SIGNOFF_CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))

signoff: $(VENV_READY) layout model
	@commit=$$(git rev-parse --short=7 HEAD)$$(git diff --quiet HEAD -- || echo -dirty); failed=(); \
	for name in $(SIGNOFF_CONFIGS); do \
		echo "=== signoff run signoff/$$name.toml"; \
		PATH="$(SIM_PATH)" signoff run signoff/$$name.toml $(if $(JOBS),-j $(JOBS)) </dev/null || failed+=($$name); \
		if [[ -d build/signoff/$$name ]]; then echo "$$commit" > build/signoff/$$name/commit; fi; \
	done; \
	if (( $${#failed[@]} )); then echo "error: signoff run failed for $${failed[*]}" >&2; exit 1; fi

# DATASHEET
# Reads the runs of make signoff. README= leaves the README's results block alone.
DATASHEET_OUT ?= doc
README ?= README.md

datasheet: $(VENV_READY)
	$(PYTHON) -m okeba.datasheet --out $(DATASHEET_OUT) $(if $(README),--readme $(README))

# VERILOG-A MODEL
# The model command checks that the compiled model comes from the source in the tree, so
# the source is kept beside it.
MODEL_OSDI := build/model/okeba_ota.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/okeba_ota.va
	@command -v openvaf >/dev/null || { echo "error: openvaf is not installed or not on PATH" >&2; exit 1; }
	mkdir -p build/model
	openvaf $< -o $@.tmp
	cp $< build/model/okeba_ota.va
	mv $@.tmp $@

# LAYOUT RULES
# Every drawn leaf and the assembly, which also holds the joins between the leaves.
rules: $(VENV_READY)
	@for gds in $(GDS); do \
		if [[ ! -f "$$gds" ]]; then echo "error: $$gds is missing (make layout writes it)" >&2; exit 1; fi; \
	done
	@failed=(); for gds in $(GDS); do \
		echo "=== $$gds"; $(PYTHON) layout/rules.py "$$gds" || failed+=("$$gds"); \
	done; \
	if (( $${#failed[@]} )); then echo "error: layout rules fail on $${failed[*]}" >&2; exit 1; fi

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@if ! "$(PYTHON)" -c '' 2>/dev/null; then \
		echo "Creating venv in $(OKEBA_VENV)"; \
		$(BASE_PYTHON) -m venv --clear "$(OKEBA_VENV)"; \
	fi
	"$(PYTHON)" -m pip install --quiet --no-input --disable-pip-version-check -r requirements.txt
	cp requirements.txt "$@"

ratio: $(VENV_READY)
	$(PYTHON) design/inverter_ratio.py > doc/inverter_ratio.md.tmp && mv doc/inverter_ratio.md.tmp doc/inverter_ratio.md
	$(PYTHON) design/inverter_trip.py > doc/inverter_trip.md.tmp && mv doc/inverter_trip.md.tmp doc/inverter_trip.md

noise-parts: $(VENV_READY)
	{ $(PYTHON) design/noise_parts.py ss_cold --header && echo && \
	  $(PYTHON) design/noise_parts.py ff_hot; } > doc/noise_parts.md.tmp
	mv doc/noise_parts.md.tmp doc/noise_parts.md

trade: $(VENV_READY)
	PATH="$(SIM_PATH)" $(PYTHON) design/trade_study.py > doc/trade_study.md.tmp
	mv doc/trade_study.md.tmp doc/trade_study.md

correction: $(VENV_READY)
	$(PYTHON) design/correction_drive.py > doc/correction_drive.md.tmp
	mv doc/correction_drive.md.tmp doc/correction_drive.md

currents: $(VENV_READY)
	$(PYTHON) design/stage1_currents.py > doc/stage1_currents.md.tmp
	mv doc/stage1_currents.md.tmp doc/stage1_currents.md

# A failed run leaves no note behind.
headroom: $(VENV_READY)
	$(PYTHON) design/headroom.py > doc/headroom.md.tmp || { rm -f doc/headroom.md.tmp; exit 1; }
	mv doc/headroom.md.tmp doc/headroom.md

# A failed run leaves no note behind.
rppd-mismatch: $(VENV_READY)
	$(PYTHON) design/rppd_mismatch.py > doc/rppd_mismatch.rst.tmp || { rm -f doc/rppd_mismatch.rst.tmp; exit 1; }
	mv doc/rppd_mismatch.rst.tmp doc/rppd_mismatch.rst

# Reads the extractions of make signoff.
wiring: $(VENV_READY)
	$(PYTHON) design/wiring.py > doc/wiring.md.tmp || { rm -f doc/wiring.md.tmp; exit 1; }
	mv doc/wiring.md.tmp doc/wiring.md

# Exit 3 means the note is complete and lists runs that failed, so it is kept and make still fails.
crossings: $(VENV_READY)
	status=0; PATH="$(SIM_PATH)" $(PYTHON) design/crossings.py > doc/crossings.md.tmp || status=$$?; \
	if (( status == 0 || status == 3 )); then mv doc/crossings.md.tmp doc/crossings.md; fi; \
	exit $$status

chain-crossings: $(VENV_READY)
	status=0; PATH="$(SIM_PATH)" $(PYTHON) design/chain_crossings.py > doc/chain_crossings.md.tmp || status=$$?; \
	if (( status == 0 || status == 3 )); then mv doc/chain_crossings.md.tmp doc/chain_crossings.md; fi; \
	exit $$status

clean:
	rm -rf build
