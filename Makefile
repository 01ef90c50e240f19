# goldphase

PYTHON ?= python3
CONFIG := signoff/goldphase.toml
CORNER ?= tt
BENCH ?= sparams
JOBS ?= 2

.PHONY: main check deps gmid sizing sequencer bench signoff layout extract layout-plot crossings clean

# Run the whole chain at typical and print the 32-state table
main: deps gmid layout extract
	signoff sim $(CONFIG) sparams --corner tt --samples 0
	cat build/signoff/goldphase.sim.sparams/spec/sparams/tt/states.txt

# Run the measurement tests
check: deps gmid
	$(PYTHON) -m pytest -v tests

# Install the Python packages that the project imports
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# Sweep the kit's MOSFETs into gm/ID tables
gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: goldphase/gmid.py build/deps.stamp
	$(PYTHON) -m goldphase.gmid

# Print each block's sizes from its gm/ID targets
sizing: gmid
	$(PYTHON) -m goldphase.sizing

# Synthesise the sequencer to kit cells and write it as a transistor-level subcircuit
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.v goldphase/gates.py
	$(PYTHON) -m goldphase.gates build/sequencer/sequencer.v $@
	grep -q '^.subckt sequencer clk rst_n mode1 mode0 bias_en rf_en precharge ready vdd vss$$' $@

# Run one bench at one corner, for example make bench BENCH=wake CORNER=ss_cold
bench: deps gmid layout extract sequencer
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Draw the VGA pair from the kit's device generators
layout: build/gds/vga_pair.gds

build/gds/vga_pair.gds: layout/vga_pair.py layout/devices.tcl build/deps.stamp
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl
	$(PYTHON) layout/vga_pair.py

# Extract the drawn VGA pair, capacitance only, with each device's fingers merged
extract: build/pex/vga_pair.spice

build/pex/vga_pair.spice: build/gds/vga_pair.gds layout/extract.tcl
	mkdir -p build/pex
	cd build/pex && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl > extract.log
	grep -q '^.subckt vga_pair in_p ' $@

# Redraw doc/vga_pair_layout.png from the GDS; the klayout module comes with $PYTHON_EXE
layout-plot: build/gds/vga_pair.gds
	$(PYTHON_EXE) layout/plot.py

# Run the whole sign-off
signoff: deps gmid layout extract sequencer
	signoff run $(CONFIG)

# Run the shortest bench of each block at the crossed corners, outside CI
# signoff sim exits non-zero on a missed row as well as on a failed run. Neither stops the
# other crossings, so that the table shows every one. CROSSINGS runs go side by side, each
# on JOBS cores and in its own folder.
CROSSING_BENCHES := sparams hybrids dcplan bias wake bias_loop keepalive
CROSSINGS ?= 3

crossings: deps gmid layout extract sequencer
	rm -rf build/crossings && mkdir -p build/crossings
	$(PYTHON) -m goldphase.crossings corners | tr ' ' '\n' | xargs -P $(CROSSINGS) -I CORNER sh -c '\
		echo "crossings: CORNER"; \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner CORNER --samples 0 -j $(JOBS) \
			--out build/crossings/CORNER > build/crossings/CORNER.log 2>&1 \
			|| echo "crossings: a row missed or a run failed at CORNER, see build/crossings/CORNER.log"'
	$(PYTHON) -m goldphase.crossings table build/crossings $(CROSSING_BENCHES)

clean:
	rm -rf build
