# Rielna build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= rf
CORNER ?= tt

.PHONY: all setup cosim gds plot test check sim crossings clean

all: cosim gds

# Install the packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Build the trim logic for d_cosim
cosim: build/logic/trim_sar_cosim.so

build/logic/trim_sar_cosim.so: rtl/trim_sar.sv rtl/trim_sar_cosim.sv tests/logic/build_cosim.sh tests/logic/cosim_smoke.sp
	sh tests/logic/build_cosim.sh

# Draw the macro from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds: build/gds/rielna_macro.gds

build/gds/rielna_macro.gds: $(wildcard layout/*.py)
	klayout -zz -rd out=$@ -r layout/rielna_macro.py

# Plot the macro for the documents
plot: gds
	klayout -zz -rd gds=build/gds/rielna_macro.gds -rd png=doc/layout.png -r layout/plot_macro.py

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
CROSSING_BENCHES := reference reference_loop rf headroom settle comparator function trim

crossings: all
	signoff sim -j 8 signoff/crossings/rielna_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

clean:
	rm -rf build
