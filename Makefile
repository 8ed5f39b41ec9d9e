# hosprim build and tests

PYTHON ?= python3
HOSPRIM = PYTHONPATH=$(CURDIR) $(PYTHON) -m hosprim
CHECK ?=
SOURCES = $(wildcard hosprim/*.py hosprim/templates/*)

.PHONY: all layouts check-rings check-symmetry model-check model-sweep start-check resonator-lib lp-check chain-mc signoff test clean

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

# the low-pass reference with its samples at the peaks, nominal at the six corners; a run that
# fails leaves a log without figures, which the check counts as a miss of its corner
lp-check:
	rm -rf build/lp_check
	-signoff sim signoff/pulsedrv.toml lp_peak --schematic --out build/lp_check
	$(HOSPRIM) chain check build/lp_check --bench lp_peak

# Monte Carlo of the comparator's reference, 40 samples at each corner (about 25 minutes on
# 7 cores): zc_comp as drawn, and zc_lp with its samples at the peaks. A reference that
# misses its limits exits 1, which is a known miss while the samples come from CLK (see
# signoff/pending); a run that cannot be read exits 2 and stops the target.
CORNERS = tt_27 tt_85 ss_27 ss_85 ff_27 ff_85
chain-mc:
	for c in $(CORNERS); do \
	  signoff sim signoff/pulsedrv.toml chain --corner $$c --schematic --samples 40 -j 7 --out build/chain_mc/$$c || exit 2; \
	  signoff sim signoff/pulsedrv.toml lp_peak --corner $$c --schematic --samples 40 -j 7 --out build/peak_mc/$$c || exit 2; \
	done
	$(HOSPRIM) chain summary build/peak_mc --bench lp_peak -o build/peak_mc/summary.md
	$(HOSPRIM) chain summary build/chain_mc -o build/chain_mc/summary.md; test $$? -le 1

signoff: layouts
	signoff run signoff/pulsedrv.toml

test: layouts check-rings check-symmetry model-check start-check lp-check
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pulsedrv.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
