# hosprim build and tests

PYTHON ?= python3
HOSPRIM = PYTHONPATH=$(CURDIR) $(PYTHON) -m hosprim
CHECK ?=
SOURCES = $(wildcard hosprim/*.py hosprim/templates/*)

.PHONY: all layouts check-rings check-symmetry model-check model-sweep start-check resonator-lib lp-check chain-mc dll-check dll-open dll-side dll-step dll-step-case dll-lock-case drawn-netlist clk-edges signoff test clean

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

# The pulse timing bench at the six corners on the schematics: the lock search and the record
# of 3 warm-up and 40 cycles, 59 periods of the driver in all. A corner that misses the pulse
# centre or whose CLK did not fall in a period exits 1, and a corner whose run cannot be read
# exits 2. DLL_RECORD=8 shortens the record to 8 cycles (27 periods) for a development look;
# signoff sim names those runs CORNER_record_8.0.
NPROC := $(shell nproc)
DLL_CORNERS ?= tt_27,tt_85,ss_27,ss_85,ff_27,ff_85
DLL_RECORD ?= 40
comma := ,
ifeq ($(DLL_RECORD),40)
DLL_AT :=
DLL_RUNS := $(DLL_CORNERS)
else
DLL_AT := --at record=$(DLL_RECORD)
DLL_RUNS := $(subst $(comma),_record_$(DLL_RECORD).0$(comma),$(DLL_CORNERS))_record_$(DLL_RECORD).0
endif
dll-check:
	rm -rf build/dll_check
	-signoff sim signoff/pulsedrv.toml dll --schematic --corner $(DLL_CORNERS) $(DLL_AT) -j $(NPROC) --out build/dll_check
	$(HOSPRIM) dll check build/dll_check --corners $(DLL_RUNS) -o build/dll_check/summary.md

# the opened loops swept over the controls' range at three corners, for the delay per volt:
# hosprim dll slope writes its table and plot (doc/dll_slope.png is a copy of the plot)
dll-open:
	rm -rf build/dll_open_sweep
	signoff sim signoff/pulsedrv.toml dll_open --schematic --corner tt_27,ss_27,ff_27 \
	  --at vc=0.05,0.15,0.4,0.5,0.75,0.85 -j $(NPROC) --out build/dll_open_sweep
	$(HOSPRIM) dll slope build/dll_open_sweep -o build/dll_open_sweep/slope.md --plot build/dll_open_sweep/slope.png; \
	  test $$? -le 1

# The side check: both loops free on an ideal CLK, MP1 started at its upper clamp with a rising
# comparator delay of 19 us and at its lower clamp with 4 us, at three corners. A run of 150
# cycles takes some 7 hours on one core at about 3 minutes a period, so this is not part of
# make test.
SIDE_CORNERS = tt_27 ss_27 ff_27
dll-side:
	rm -rf build/dll_side
	for c in $(SIDE_CORNERS); do \
	  signoff sim signoff/pulsedrv.toml dll_side --schematic --corner $$c --at tcomp=19u --at vtop0=0.9 --out build/dll_side/late_$$c & \
	  signoff sim signoff/pulsedrv.toml dll_side --schematic --corner $$c --at tcomp=4u --at vtop0=0 --out build/dll_side/early_$$c & \
	done; wait
	status=0; for f in build/dll_side/*/spec/dll_side/*/wave.txt; do \
	  echo "$$f"; $(HOSPRIM) dll side $$f || status=$$?; \
	done; test $$status -le 1

# The step check: the dll bench at tt_27 with a 20 ns step limit against its default of 5 ns
# (make dll-check's tt_27 run), whose pulse centres and decision zeros must agree within 20 ns.
# make dll-step-case keeps both runs' figures for tests/test_dll_step.py.
dll-step:
	rm -rf build/dll_step
	-signoff sim signoff/pulsedrv.toml dll --schematic --corner tt_27 --at maxstep=20n --out build/dll_step

# the dll run at tt_27 that the two cases read
DLL_TT_RUN ?= build/dll_check/spec/dll/tt_27
dll-step-case:
	( echo "# generated by make dll-step-case from $(DLL_TT_RUN) (5 ns) and build/dll_step (20 ns), do not edit"; \
	  grep -hE '^[a-z_]+ += ' $(DLL_TT_RUN)/run.log $(DLL_TT_RUN)/post.log | sed 's/^/step_5ns /'; \
	  grep -hE '^[a-z_]+ += ' build/dll_step/spec/dll/tt_27*/run.log build/dll_step/spec/dll/tt_27*/post.log | sed 's/^/step_20ns /'; \
	  grep -hE '^(search |lock search|no record)' $(DLL_TT_RUN)/run.log $(DLL_TT_RUN)/post.log | sed 's/^/# step_5ns: /'; \
	  grep -hE '^(search |lock search|no record)' build/dll_step/spec/dll/tt_27*/run.log build/dll_step/spec/dll/tt_27*/post.log | sed 's/^/# step_20ns: /'; \
	  true ) \
	  > tests/cases/dll_step_tt_27.txt

# the tt_27 run that tests/test_dll_lock.py reads, from make dll-check: the lock search's lines
# and the figures
dll-lock-case:
	( echo "# generated by make dll-lock-case from $(DLL_TT_RUN), do not edit"; \
	  grep -hE '^(search |lock search|[a-z_]+ += )' $(DLL_TT_RUN)/run.log $(DLL_TT_RUN)/post.log ) \
	  > tests/cases/dll_tt_27.txt

# zc_comp with the drawn pair and load, for the clk_edges bench while zc_core has no layout:
# signoff's extraction of zc_pair and zc_load under their own names, and the schematics of
# zc_core and zc_comp renamed to use them
DRAWN = build/drawn/zc_comp_drawn.spice
drawn-netlist: $(DRAWN)
$(DRAWN): build/zc_pair/zc_pair.gds build/zc_load/zc_load.gds cells/zc_core.spice cells/zc_comp.spice cells/zc_lp.spice
	signoff extract signoff/pulsedrv.toml zc_pair zc_load
	mkdir -p build/drawn
	( echo "* zc_comp on the drawn zc_pair and zc_load, generated by make drawn-netlist, do not edit"; \
	  sed 's/^\.subckt zc_pair /.subckt zc_pair_drawn /' build/extracted/zc_pair.spice; \
	  sed 's/^\.subckt zc_load /.subckt zc_load_drawn /' build/extracted/zc_load.spice; \
	  sed -e 's/^\.subckt zc_core /.subckt zc_core_drawn /' -e 's/ zc_pair$$/ zc_pair_drawn/' \
	      -e 's/ zc_load$$/ zc_load_drawn/' cells/zc_core.spice; \
	  sed -e 's/^\.subckt zc_comp /.subckt zc_comp_drawn /' -e 's/ zc_core$$/ zc_core_drawn/' cells/zc_comp.spice; \
	  cat cells/zc_lp.spice ) > $@

# CLK's rises and falls in every period on the drawn pair and load, at the six corners and at
# 0.786 and 0.4 V peak-to-peak; a run with a period that is not one rise and one fall in
# order exits 1
EDGE_CORNERS ?= tt_27,tt_85,ss_27,ss_85,ff_27,ff_85
clk-edges: $(DRAWN)
	rm -rf build/clk_edges
	-signoff sim signoff/pulsedrv.toml clk_edges --corner $(EDGE_CORNERS) --at amp=0.393,0.2 -j $(NPROC) \
	  --out build/clk_edges
	$(HOSPRIM) chain edges-check build/clk_edges -o build/clk_edges/summary.md

signoff: layouts
	signoff run signoff/pulsedrv.toml

test: layouts drawn-netlist check-rings check-symmetry model-check start-check lp-check
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pulsedrv.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
