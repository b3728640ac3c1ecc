# Mulstro DQ slice build

PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := delay_coarse delay_fine
LAYOUTS := $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists layout wrapped corners lane-tt channels channel-short channel-long test signoff check plots review blocks crossed logic-lint logic-synth logic-bench aligner-timing flow clean delay-compare lane-polarity glitch-turn retrain-lane retrain-tt retrain-ss retrain-ff

all: netlists wrapped corners layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME lacks .xschem, so make it first
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath build/netlist) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }
	$(PYTHON) -m mulstro.subckt --ports $@

# drawn cells: each Magic script writes its own GDS
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "no GDS from $<"; exit 1; }

# real .subckt lines for decks run outside signoff
wrapped: netlists
	$(PYTHON) -m mulstro.subckt build/wrapped $(NETLISTS)

corners:
	$(PYTHON) -m mulstro.corner build/corner

# Python packages from pip
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the transistor lane at the typical corner, through signoff
lane-tt: setup all
	signoff sim signoff/mulstro.toml lane --corner tt

# the transistor lane at ss on the complemented read data and on the PRBS7 itself, one run after the
# other because each runs its write and read decks side by side; signoff sim exits 1 on a missed row,
# so the second run and the summary go on regardless
lane-polarity: setup all
	@mkdir -p build/polarity
	for data in complement prbs; do \
	  MULSTRO_READ_DATA=$$data signoff sim signoff/mulstro.toml lane --corner ss -j 2 --out build/polarity/$$data \
	    > build/polarity/$$data.txt 2>&1; \
	done
	@for data in complement prbs; do \
	  echo "$$data:"; \
	  grep -h -E '^(read data|read_eye_height_mv|model_eye_height_mv|eye_height_error_pct|eye_width_error_pct)' \
	    build/polarity/$$data/spec/lane/ss/command.log || echo "  no figures; see build/polarity/$$data.txt"; \
	done

# the transistor lane at tt on two channels besides the specification's, each in its own folder;
# make -j2 runs them side by side
channels: channel-short channel-long

channel-short: setup all
	@mkdir -p build/channels/short
	$(PYTHON) benches/lane/lane.py --corner tt --trace-mm 45 --package-nh 0.75 --dir build/channels/short \
	  > build/channels/short/figures.txt
	cat build/channels/short/figures.txt

channel-long: setup all
	@mkdir -p build/channels/long
	$(PYTHON) benches/lane/lane.py --corner tt --trace-mm 90 --package-nh 1.5 --dir build/channels/long \
	  > build/channels/long/figures.txt
	cat build/channels/long/figures.txt

test: all logic-lint logic-synth
	$(PYTHON) -m pytest -q tests

# signoff's verdict, then the open items it does not print
signoff: all
	status=0; \
	signoff run signoff/mulstro.toml || status=1; \
	signoff run signoff/delay_cells.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: setup
	$(MAKE) test
	$(MAKE) signoff

# design-review runs, each a few to tens of CPU minutes
review: all
	$(PYTHON) benches/review/isolated.py --corner tt --dir build/review/isolated/tt
	$(PYTHON) benches/review/isolated.py --corner ss --dir build/review/isolated/ss
	$(PYTHON) benches/review/isolated.py --corner ff --dir build/review/isolated/ff
	$(PYTHON) benches/delay/glitch.py --corner tt --dir build/review/glitch
	$(PYTHON) benches/rx/overdrive.py build/review/overdrive --corner tt
	$(PYTHON) benches/zq/zq.py --corner tt --dir build/review/zq

# block benches: serializer PRBS, ladder step and offset, delay line, strobe path
blocks: all
	$(PYTHON) benches/serializer/check.py --corner tt --dir build/blocks/serializer
	$(PYTHON) benches/vref/vref.py --corner tt --dir build/blocks/vref
	$(PYTHON) benches/delay/delay.py tt --dir build/blocks/delay
	$(PYTHON) benches/strobe/strobe.py --corner tt --dir build/blocks/strobe/tt
	$(PYTHON) benches/strobe/strobe.py --corner ss --dir build/blocks/strobe/ss
	$(PYTHON) benches/strobe/strobe.py --corner ff --dir build/blocks/strobe/ff

# each block's shortest bench once at the crossings of the specified ranges
CROSSED := ss_cold ff_hot_low ss_passives_bcs ff_passives_wcs
crossed: all
	for corner in $(CROSSED); do \
	  $(PYTHON) benches/zq/zq.py --corner $$corner --dir build/crossed/zq/$$corner || exit 1; \
	  $(PYTHON) benches/vref/vref.py --corner $$corner --dir build/crossed/vref/$$corner || exit 1; \
	  vdd=$$(sed -n 's/^.param vdd=//p' build/corner/$$corner.spice); \
	  $(PYTHON) benches/strobe/strobe.py --header build/corner/$$corner.spice --vdd $$vdd \
	    --dir build/crossed/strobe/$$corner || exit 1; \
	  $(PYTHON) benches/delay/delay.py $$corner --dir build/crossed/delay/$$corner || exit 1; \
	done

# logic: lint, synthesis check, reset test and the self-checking bench around the model
logic-lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module mulstro_logic

logic-synth:
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top mulstro_logic; synth -top mulstro_logic; check -assert"

logic-bench: setup
	$(PYTHON) benches/logic/run.py --dir build/logic

# the aligner alone, synthesised on the slow Liberty and timed on strobe/4; fails on negative slack
SLOW_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
ALIGNER_RTL := rtl/mulstro_aligner.sv $(wildcard rtl/mulstro_aligner_*.sv)
aligner-timing:
	@mkdir -p build/aligner-timing
	rm -f build/aligner-timing/aligner.v
	TMPDIR=/tmp yosys -q -l build/aligner-timing/yosys.log -p "read_slang --keep-hierarchy $(ALIGNER_RTL) --top mulstro_aligner; \
	  synth -top mulstro_aligner -flatten; dfflibmap -liberty $(SLOW_LIB); abc -liberty $(SLOW_LIB) -D 4000; opt_clean; \
	  tee -o build/aligner-timing/area.txt stat -liberty $(SLOW_LIB); write_verilog -noattr build/aligner-timing/aligner.v"
	ALIGNER_NETLIST=build/aligner-timing/aligner.v openroad -no_init -exit scripts/aligner_timing.tcl \
	  | tee build/aligner-timing/timing.txt
	@grep -q "aligner-timing: worst setup slack" build/aligner-timing/timing.txt
	@! grep -q "aligner-timing: negative slack\|aligner-timing: no" build/aligner-timing/timing.txt

# the logic through the stock OpenROAD flow on three threads; FLOW_ARGS="--tracks platform" for the
# platform's own routing tracks
FLOW_ARGS ?=
flow:
	$(PYTHON) scripts/flow.py --dir build/flow/run $(FLOW_ARGS)

# plots from runs already made: the lane's folders under build/lane
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/tt --corner tt
	$(PYTHON) scripts/plot_eye.py build/lane/ss --corner ss
	$(PYTHON) scripts/plot_eye.py build/lane/ff --corner ff
	$(PYTHON) scripts/plot_bathtub.py
	$(PYTHON) scripts/plot_training.py
	$(PYTHON_EXE) scripts/plot_layout.py doc/plots $(LAYOUTS)

clean:
	rm -rf build

# composed delay bench beside a stepped sweep of codes 0 to 16 and 240 to 255, two runs at a time
DELAY_JOBS ?= 2
delay-compare: wrapped corners
	$(PYTHON) benches/delay/compare.py --corner ss --jobs $(DELAY_JOBS) --dir build/delay-compare/ss
	$(PYTHON) benches/delay/compare.py --corner ff --jobs $(DELAY_JOBS) --dir build/delay-compare/ff

# code steps across every turn point on the whole line with both drawn cells extracted, four phases a step
GLITCH_JOBS ?= 2
glitch-turn: wrapped corners layout
	signoff extract signoff/delay_cells.toml delay_coarse delay_fine
	status=0; \
	for corner in tt ss ff; do \
	  $(PYTHON) benches/delay/glitch.py --corner $$corner --steps turn --phases 4 --jobs $(GLITCH_JOBS) \
	    --extracted build/extracted --dir build/glitch-turn/$$corner || status=1; \
	done; \
	exit $$status

# a retrain burst on transistors after the data drifts against DQS, then a PRBS7 read, each corner in
# its own folder; make -j2 runs two corners side by side. One direction a corner: data later at tt
# and ff, earlier at ss.
RETRAIN_DRIFT_tt ?= 3
RETRAIN_DRIFT_ss ?= -3
RETRAIN_DRIFT_ff ?= 3
RETRAIN_CORNERS := tt ss ff

retrain-lane: $(addprefix retrain-,$(RETRAIN_CORNERS))
	@for corner in $(RETRAIN_CORNERS); do \
	  echo "$$corner:"; \
	  grep -E '^(drift_|step_ps|kept_half|preset_code|schedule|passes|edge_a|all_votes|sampling_code|read_|cpu_s)' \
	    build/retrain/$$corner/figures.txt | sed 's/^/  /'; \
	done

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/delay_cells.toml $*

retrain-tt retrain-ss retrain-ff: retrain-%: setup all $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))
	@mkdir -p build/retrain/$*
	$(PYTHON) benches/lane/retrain.py --corner $* --drift-steps $(RETRAIN_DRIFT_$*) --dir build/retrain/$* \
	  > build/retrain/$*/figures.txt 2> build/retrain/$*/progress.txt \
	  || { tail -5 build/retrain/$*/progress.txt; cat build/retrain/$*/figures.txt; exit 1; }
