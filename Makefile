# Mulstro DQ slice build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists wrapped corners lane-tt test signoff check plots review blocks crossed logic-lint logic-synth logic-bench clean

all: netlists wrapped corners

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME lacks .xschem, so make it first
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath build/netlist) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }
	$(PYTHON) -m mulstro.subckt --ports $@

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

test: all logic-lint logic-synth
	$(PYTHON) -m pytest -q tests

# signoff's verdict, then the open items it does not print
signoff: all
	signoff run signoff/mulstro.toml
	@echo "signoff/pending:"
	@cat signoff/pending

check: setup
	$(MAKE) test
	$(MAKE) signoff

# design-review runs at the typical corner (findings 4 to 7), each a few to tens of CPU minutes
review: all
	$(PYTHON) -m mulstro.review --corner tt
	$(PYTHON) benches/delay/glitch.py --corner tt --dir build/review/glitch
	$(PYTHON) benches/rx/overdrive.py build/review/overdrive --corner tt
	$(PYTHON) benches/zq/zq.py --corner tt --dir build/review/zq

# block benches: serializer PRBS, ladder step, delay sweep
blocks: all
	$(PYTHON) benches/serializer/check.py --corner tt --dir build/blocks/serializer
	$(PYTHON) benches/vref/vref.py --corner tt --dir build/blocks/vref
	$(PYTHON) -m mulstro.delay tt --dir build/blocks/delay

# logic: lint, synthesis check, reset test and the self-checking bench around the model
logic-lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module mulstro_logic

logic-synth:
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top mulstro_logic; synth -top mulstro_logic; check -assert"

logic-bench: setup
	$(PYTHON) benches/logic/run.py --dir build/logic

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py

clean:
	rm -rf build
