# pinpoint-sar

CONFIG := signoff/sar.toml
CORE := signoff/core.toml
CORNER ?= tt
PYTHON_EXE ?= python3

# signoff runs one simulation a core, and JOBS=N sets another number. Six whole-converter runs at
# once took 1.24 times the CPU time of one alone and eight took 1.56 times, since the runs share the
# cache. But the fault stage gives each of the four faults a quarter of the cores. With six, the latch
# fault ran its five error-model corners one after another, and the CI run of commit 982f76e took
# 79 minutes against 63 for commit f60205e with one a core.
JOBS ?=

.PHONY: all deps test unit signoff convert bench layout crossings taps supply plots clean

all: convert

# Python packages of the scripts and tests
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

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

# Both configurations run even when the first fails, and either failure fails the target.
signoff: layout
	@status=0; \
	signoff run $(CORE) $(if $(JOBS),-j $(JOBS)) || status=1; \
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

# Supply charge of each block over one conversion at one corner, outside CI
supply: deps layout
	signoff sim sweeps/supply.toml supply --corner $(CORNER) -j 1 --out build/supply

# Datasheet plots from the last sign-off run, plot_conversion.py needs matplotlib
plots:
	cd scripts && python3 plot_conversion.py ../build/signoff/sar/spec/convert/tt/convert.txt 1.8 ../doc/conversion.png
	$(PYTHON_EXE) layout/plot.py doc/core_layout.png build/gds/sar_comparator.gds build/gds/sar_ready.gds build/gds/sar_loopgate.gds build/gds/sar_timer.gds

clean:
	rm -rf build spec
