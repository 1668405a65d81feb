CONFIG := signoff/autumn_wren.toml
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup main test sim signoff pending lock crossings channel-crossings mismatch layout-cost layout rules picture extraction-gaps

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# Every bench runs on the drawn core, so both targets draw it first.
main: layout
	signoff sim $(CONFIG) function --corner tt

test:
	$(PYTHON) -m pytest -q tests

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

crossings:
	$(PYTHON) crossings/crossings.py crossings

channel-crossings:
	$(PYTHON) crossings/crossings.py channel

mismatch:
	$(PYTHON) crossings/crossings.py mismatch

layout-cost:
	$(PYTHON) crossings/crossings.py layout


MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/aw_core.tcl </dev/null
	$(PYTHON) layout/mark_resistors.py build/layout/aw_core.gds

rules:
	$(PYTHON) layout/rules.py build/layout/aw_core.gds --cell aw_core

# Needs make layout first. Runs the loop bench six times, about a minute and a half.
extraction-gaps:
	signoff extract signoff/aw_core.toml
	$(PYTHON) layout/extraction_gaps.py

picture:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py -rd gds=build/layout/aw_core.gds -rd png=doc/aw_core_layout.png


# MODE CONTROL LOGIC AND FLOW
.PHONY: logic-bench logic-reset flow flow-report flow-spice

logic-bench:
	$(PYTHON) tests/logic/run.py bench

logic-reset:
	$(PYTHON) tests/logic/run.py reset

flow:
	flow/run.sh

flow-report:
	$(PYTHON) flow/report.py

# The committed netlist is replaced only here, never by make flow.
flow-spice: flow
	cp build/flow/aw_modectl.sp spice/aw_modectl.sp

# MODEL
.PHONY: model-cases

model-cases:
	cd tests/cases && ngspice -b model_cases.sp && ngspice -b model_block_case.sp


# DATASHEET PLOTS
.PHONY: plots

plots:
	@test -f build/layout/aw_core.gds || { echo "build/layout/aw_core.gds is missing, run make layout first"; exit 1; }
	$(MAKE) picture
	$(PYTHON) plots/plots.py


# DATASHEET TABLES
.PHONY: datasheet

datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/autumn_wren --channel-run build/signoff/aw_channel --document doc/datasheet.md
