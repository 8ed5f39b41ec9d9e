# hosprim build and tests

PYTHON ?= python3
HOSPRIM = PYTHONPATH=$(CURDIR) $(PYTHON) -m hosprim
CHECK ?=
SOURCES = $(wildcard hosprim/*.py hosprim/templates/*)

.PHONY: all layouts check-rings check-symmetry model-check model-sweep start-check resonator-lib signoff test clean

all: layouts

layouts: build/zc_pair/zc_pair.gds build/zc_pair_gr/zc_pair_gr.gds build/bias_mirror/bias_mirror.gds build/zc_load/zc_load.gds

# comparator input pair, 16 um per device
build/zc_pair/zc_pair.gds: $(SOURCES)
	$(HOSPRIM) pair --dev nfet_01v8 --w 4 --l 2 --nf 4 --pattern ABBA/BAAB --dummies 1 -o build/zc_pair $(CHECK)

build/zc_pair_gr/zc_pair_gr.gds: build/zc_pair/zc_pair.gds
	$(HOSPRIM) ring --around build/zc_pair --kind ptap -o build/zc_pair_gr $(CHECK)

# bias mirror, one diode unit to four output units
build/bias_mirror/bias_mirror.gds: $(SOURCES)
	$(HOSPRIM) mirror --dev pfet_01v8 --ratio 1:4 --w 1 --l 4 --dummies 1 -o build/bias_mirror $(CHECK)

# comparator load mirror, 32 um2 of gate per device
build/zc_load/zc_load.gds: $(SOURCES)
	$(HOSPRIM) mirror --dev pfet_01v8 --ratio 2:2 --w 4 --l 4 --dummies 1 -o build/zc_load $(CHECK)

check-rings: layouts
	$(HOSPRIM) check-rings blocks/zc_pair_gr.toml build/zc_pair_gr/zc_pair_gr.gds

# wiring capacitance of A against B, from signoff's extraction
check-symmetry: layouts
	signoff extract signoff/pulsedrv.toml zc_pair
	$(HOSPRIM) symmetry build/extracted/zc_pair.spice

# model against ngspice with ideal switches, both regimes for CI and the full sweep
model-check:
	$(HOSPRIM) model sweep-rsw --ton 200n --rsw 1k,100k,1meg,10meg --spice -o build/model_ci

model-sweep:
	$(HOSPRIM) model sweep-rsw --ton 200n --from 1k --to 10meg --points 13 --spice -o build/model

start-check:
	$(HOSPRIM) model start-check -o build/start_check

# generated from hosprim/constants.py
resonator-lib:
	$(HOSPRIM) model resonator -o benches/lib/resonator.sp

signoff: layouts
	signoff run signoff/pulsedrv.toml

test: layouts check-rings check-symmetry model-check start-check
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pulsedrv.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
