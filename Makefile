CONFIG := signoff/autumn_wren.toml
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3

.PHONY: setup main test sim signoff pending lock crossings mismatch rules

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

main:
	signoff sim $(CONFIG) function --corner tt

test:
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

crossings:
	$(PYTHON) crossings/crossings.py crossings

mismatch:
	$(PYTHON) crossings/crossings.py mismatch


rules:
	$(PYTHON) layout/rules.py build/layout/aw_core.gds --cell aw_core
