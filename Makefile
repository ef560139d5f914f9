# Rielna build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= rf
CORNER ?= tt

.PHONY: all setup cosim model gds extract plot curves flow test check sim crossings compression clean

all: cosim model gds extract

# Install the packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Build the trim logic for d_cosim
cosim: build/logic/trim_sar_cosim.so

build/logic/trim_sar_cosim.so: rtl/trim_sar.sv rtl/trim_sar_cosim.sv tests/logic/build_cosim.sh tests/logic/cosim_smoke.sp
	sh tests/logic/build_cosim.sh

# Compile the channel model for ngspice
model: build/model/rielna_lna.osdi

build/model/rielna_lna.osdi: model/rielna_lna.va
	mkdir -p $(@D)
	openvaf $< -o $@

# Draw the macro from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds: build/gds/rielna_macro.gds

build/gds/rielna_macro.gds: $(wildcard layout/*.py)
	klayout -zz -rd out=$@ -r layout/rielna_macro.py

# Extract the macro and join its parallel fingers for simulation
extract: build/extracted/rielna_macro_joined.spice

build/extracted/rielna_macro_joined.spice: build/gds/rielna_macro.gds cells/rielna_macro.spice layout/join_devices.py signoff/rielna_macro.toml
	signoff extract signoff/rielna_macro.toml --out build/extracted/log --to build/extracted
	$(PYTHON) layout/join_devices.py rielna_macro build/extracted/rielna_macro.spice $@

# Plot the macro for the documents
plot: gds
	klayout -zz -rd gds=build/gds/rielna_macro.gds -rd png=doc/layout.png -r layout/plot_macro.py
	$(PYTHON) doc/curves.py plot

# Collect the datasheet's curves and Touchstone files after make check
# The RF curves are read from the rf runs that make check leaves in
# build/signoff/rielna; the trim wave needs a run of its own. collect fails on
# any missing or garbled run file.
curves: all
	signoff sim -j 1 signoff/rielna.toml trim --corner tt --samples 0 --at wave=1 --out build/datasheet/trim
	$(PYTHON) doc/curves.py collect
	$(PYTHON) doc/curves.py plot

# Take the trim logic through the OpenROAD flow alone
flow:
	sh flow/run.sh

# Run the measurement tests
test:
	$(PYTHON) -m pytest tests -q

# Build, test, then sign off every configuration
check: all test
	@for config in $(CONFIGS); do \
	  echo "check: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run one bench at one corner while designing
sim: all
	signoff sim signoff/rielna.toml $(BENCH) --corner $(CORNER)

# Run each block's shortest bench at the crossings of supply, temperature and
# process, once and outside CI
CROSSINGS := slow_cold_high,fast_hot_low,slow_bcs_hot,fast_wcs_cold
CROSSING_BENCHES := reference reference_loop rf headroom settle comparator function supply_stress trim

crossings: all
	signoff sim -j 8 signoff/crossings/rielna_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

# Sweep the transistors' input power at 60 GHz against the channel model at
# tt and slow_hot, once and outside CI
compression: all
	signoff sim -j 2 signoff/rielna.toml model --corner tt,slow_hot --at power_sweep=1 --out build/compression

clean:
	rm -rf build
