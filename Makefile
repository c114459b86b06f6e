# pinpoint-sar

CONFIG := signoff/sar.toml
CORE := signoff/core.toml
ARRAY := signoff/cdac.toml
CORNER ?= tt

# The Python with the klayout module, looked up as each recipe runs, since deps may install it
PYTHON_WANTED := $(or $(PYTHON_EXE),python3)
export PYTHON_EXE = $(shell if $(PYTHON_WANTED) -c "import klayout.db" >/dev/null 2>&1; then echo $(PYTHON_WANTED); else echo python3; fi)

# signoff runs one simulation a core, and JOBS=N sets another number. Six whole-converter runs at
# once took 1.24 times the CPU time of one alone and eight took 1.56 times, since the runs share the
# cache. But the fault stage gives each of the four faults a quarter of the cores. With six, the latch
# fault ran its five error-model corners one after another, and the CI run of commit 982f76e took
# 79 minutes against 63 for commit f60205e with one a core.
JOBS ?=

.PHONY: all deps test unit signoff convert bench layout crossings taps yield wiring supply plots clean

all: convert

# System tools and Python packages, the same set-up as CI's
deps:
	@bash scripts/setup.sh

# One whole conversion run at one corner
convert: deps layout
	signoff sim $(CONFIG) convert --corner $(CORNER)

# One bench at one corner, for example make bench BENCH=regen CORNER=ss_hot
bench: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Drawn cells, one GDS each in build/gds, with the klayout module of PYTHON_EXE
layout:
	@for script in layout/sar_*.py; do echo "layout: $$script"; $(PYTHON_EXE) $$script || exit 1; done

# Unit tests of the measurement scripts, then the whole sign-off
test: unit signoff

unit: deps
	python3 -m pytest -q tests

# All three configurations run even when one fails, and any failure fails the target.
signoff: layout
	@status=0; \
	signoff run $(CORE) $(if $(JOBS),-j $(JOBS)) || status=1; \
	signoff run $(ARRAY) $(if $(JOBS),-j $(JOBS)) || status=1; \
	signoff run $(CONFIG) $(if $(JOBS),-j $(JOBS)) || status=1; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_1v98 ff_hot_1v62 ss_hot_passives_low ff_cold_passives_high
CROSSING_BENCHES := regen capture timer sampler dacstep register
crossings: deps layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$$bench-$$corner \
	      > build/crossings/$$bench-$$corner.txt 2>&1; \
	    grep "^row " build/crossings/$$bench-$$corner.txt; \
	  done; \
	done

# Forced time-outs at reltol 1e-4, whose EOC differences read the production test's taps, outside CI
# No pipe to tee, which would hide a failed run behind tee's own status.
taps: deps layout
	@mkdir -p build/taps
	@status=0; \
	signoff sim $(CONFIG) timeout --corner tt --at tolerance=1e-4 -j 1 --out build/taps/run > build/taps/timeout.txt 2>&1 || status=$$?; \
	cat build/taps/timeout.txt; \
	exit $$status

# DAC weights over 30 mismatch samples under both MIM model sets, and the missing-code yield, outside CI
yield: deps layout
	@mkdir -p build/yield
	@status=0; \
	for models in combined:signoff/sar.toml reference:sweeps/mim_reference.toml; do \
	  name=$${models%%:*}; config=$${models#*:}; \
	  echo "yield: linearity with the $$name MIM models"; \
	  signoff sim $$config linearity --corner tt --samples 30 -j 2 --out build/yield/$$name \
	    > build/yield/$$name.txt 2>&1 || status=1; \
	  grep "^row " build/yield/$$name.txt; \
	  (cd scripts && python3 missing_codes.py ../build/yield/$$name) || status=1; \
	done; \
	exit $$status

# Timer bench with the ramps' extracted wiring 15% high at ss_cold and 15% low at ff_hot, outside CI
# The extracted netlists have the same wiring at every corner, since the corners move the kit's models only.
wiring: deps layout
	@mkdir -p build/wiring
	@status=0; \
	python3 scripts/wiring.py ss_cold 1.15 build/wiring/ss_cold > build/wiring/ss_cold.txt 2>&1 || status=$$?; \
	cat build/wiring/ss_cold.txt; \
	python3 scripts/wiring.py ff_hot 0.85 build/wiring/ff_hot > build/wiring/ff_hot.txt 2>&1 || status=$$?; \
	cat build/wiring/ff_hot.txt; \
	exit $$status

# Supply charge of each block over one conversion at one corner, outside CI
supply: deps layout
	signoff sim sweeps/supply.toml supply --corner $(CORNER) -j 1 --out build/supply

# Datasheet plots from the last sign-off run, plot_conversion.py needs matplotlib
plots:
	cd scripts && python3 plot_conversion.py ../build/signoff/sar/spec/convert/tt/convert.txt 1.8 ../doc/conversion.png
	$(PYTHON_EXE) layout/plot.py doc/core_layout.png build/gds/sar_comparator.gds build/gds/sar_ready.gds build/gds/sar_loopgate.gds build/gds/sar_timer.gds
	$(PYTHON_EXE) layout/plot.py doc/cdac_layout.png build/gds/sar_cdac.gds

clean:
	rm -rf build spec
