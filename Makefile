# goldphase

PYTHON ?= python3
CONFIG := signoff/goldphase.toml
CORNER ?= tt
BENCH ?= sparams

.PHONY: main check gmid sizing bench signoff clean

# Run the whole chain at typical and print the 32-state table
main: gmid
	signoff sim $(CONFIG) sparams --corner tt

# Run the measurement tests
check:
	$(PYTHON) -m pytest -v tests

# Sweep the kit's MOSFETs into gm/ID tables
gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: goldphase/gmid.py
	$(PYTHON) -m goldphase.gmid

# Print each block's sizes from its gm/ID targets
sizing: gmid
	$(PYTHON) -m goldphase.sizing

# Run one bench at one corner, for example make bench BENCH=wake CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: gmid
	signoff run $(CONFIG)

clean:
	rm -rf build
