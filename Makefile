# Angus receive lane

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/angus.toml
export TMPDIR ?= /tmp

.PHONY: setup test pytest signoff lane lane-behavioural swaps tables channel bench clean

# install the pinned Python packages
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# tests, then the whole sign-off, then the open items
test: setup
	$(PYTHON) -m pytest -v tests
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

pytest: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

# the transistor lane at typical, with its eye plot
lane: setup
	$(PYTHON) -m angus.lane --folder build/lane/tt
	cp build/lane/tt/eye.png build/lane/eye_tt.png
	@echo "eye plot: build/lane/eye_tt.png"

# one bench at one corner: make bench BENCH=ctle CORNER=tt
BENCH ?= ctle
CORNER ?= tt
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the lane on behavioural blocks, then with each block swapped for transistors
swaps: setup
	$(PYTHON) -m angus.swaps

tables: setup
	$(PYTHON) -m angus.devtables

channel: setup
	$(PYTHON) -m angus.channel

clean:
	rm -rf build
