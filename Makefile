# pinpoint-sar

CONFIG := signoff/sar.toml
CORNER ?= tt

.PHONY: all test unit signoff convert bench plots clean

all: convert

# One whole conversion run at one corner
convert:
	signoff sim $(CONFIG) convert --corner $(CORNER)

# One bench at one corner, for example make bench BENCH=regen CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Unit tests of the measurement scripts, then the whole sign-off
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Datasheet plot from the last sign-off run, needs matplotlib
plots:
	cd scripts && python3 plot_conversion.py ../build/signoff/sar/spec/convert/tt/convert.txt 1.8 ../doc/conversion.png

clean:
	rm -rf build spec
