# hemwin build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/hemwin.toml

comma := ,
space := $(empty) $(empty)

CELLS := hemwin_ladder hemwin_comparator hemwin_clkgen hemwin_bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist logic logic-check test convert signoff clean ripple-sweep thresholds ladder-corners comparator-op phases crossings switches memory-mismatch probes decompose decompose-sweep vcmi-load

all: netlist logic

# netlist leaf schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# synthesise the logic and expand it to kit cells
logic: build/logic/hemwin_logic.spice build/logic/hemwin_logic_awake.inc

build/logic/hemwin_logic.json: rtl/hemwin_logic.sv scripts/synth_logic.ys
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -s scripts/synth_logic.ys

build/logic/hemwin_logic.spice: build/logic/hemwin_logic.json scripts/expand_logic.py
	$(PYTHON) scripts/expand_logic.py build/logic/hemwin_logic.json $@

# register state after a finished wake-up, for the decks that start awake
# The sequencer stops one count past its wait, with VALID high, and ERR holds code 0.
build/logic/hemwin_logic_awake.inc: build/logic/hemwin_logic.spice scripts/logic_state.py
	$(PYTHON) scripts/logic_state.py $< $@ --set VALID=1 --set count=11 --set ERR=0

# prove the synthesised netlist equal to the RTL
# The kit cells are read from their Liberty functions, and the proof is a temporal
# induction over a miter of the two designs from the reset state.
LOGIC_CHECK := read_json build/logic/hemwin_logic.json; \
  read_liberty -overwrite -ignore_miss_func build/logic/cells.lib; \
  rename hemwin_logic gate; \
  read_slang rtl/hemwin_logic.sv --top hemwin_logic; \
  rename hemwin_logic gold; \
  proc; flatten gate; async2sync; \
  miter -equiv -flatten -make_assert gold gate miter; \
  hierarchy -top miter; \
  sat -verify -prove-asserts -set-init-zero -tempinduct -maxsteps 40 miter

logic-check: build/logic/hemwin_logic.json
	@mkdir -p build/logic_check
	TMPDIR=/tmp yosys -q -l build/logic_check/yosys.log -p '$(LOGIC_CHECK)'
	@grep -q 'Induction step proven: SUCCESS' build/logic_check/yosys.log
	@echo "logic-check: synthesised netlist equals the RTL"

# tests of the project's own scripts
test:
	$(PYTHON) -m pytest -q tests

# whole converter at typical, printing its codes
# The table is printed whatever the verdict, and the verdict's exit status is kept.
convert: all
	@status=0; \
	signoff sim $(CONFIG) convert --corner tt --out build/signoff/convert_tt || status=$$?; \
	$(PYTHON) benches/codes_post.py convert --awake --table --dir build/signoff/convert_tt/spec/convert/tt || exit 1; \
	if [ $$status -ne 0 ]; then \
	  echo "convert: signoff sim exited with status $$status; the codes marked as errors above miss the function row"; \
	fi; \
	exit $$status

signoff: all
	signoff run $(CONFIG)

# runs outside CI, recorded in doc/design_notes.rst
RIPPLE_EDGES := $(shell seq -s, 0 2 38 | sed 's/[0-9]*/&e-9/g')

ripple-sweep: all
	signoff sim $(CONFIG) ripple_sweep --corner tt --at ripple_edge=$(RIPPLE_EDGES) -j 2 --out build/signoff/ripple_sweep

thresholds: all
	signoff sim $(CONFIG) thresholds --corner tt --at threshold_tap=1,8,16,24,31 -j 2 --out build/signoff/thresholds

ladder-corners: all
	signoff sim $(CONFIG) ladder --corner ss_cold,ff_cold,tt --out build/signoff/ladder

comparator-op: all
	signoff sim $(CONFIG) comparator_op --corner ss_hot,ss_cold --schematic --out build/signoff/comparator_op

phases: all
	signoff sim $(CONFIG) phases --corner tt,ss_hot,ff_cold,ss_cold -j 2 --out build/signoff/phases

# each block's shortest bench at the corner crossings
CROSSINGS := benches/crossings.toml
CROSS_CORNERS := ff_hot_low,ff_cold_rc_high,ss_hot_rc_low

crossings: all
	@status=0; \
	for bench in ladder phases startup regen comparator_op memory switch; do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSS_CORNERS) --schematic -j 2 \
	    --out build/signoff/crossings/$$bench || { echo "crossings: $$bench exited with status $$?"; status=1; }; \
	done; \
	exit $$status

# input switch resistance at the slow cold corner, 1.62 V
switches: all
	signoff sim $(CONFIG) switch --corner ss_cold,tt --schematic -j 2 --out build/signoff/switch

# VCMI under a 100 uA, 40 ns load step with the array's phase loads, at every corner
vcmi-load: all
	signoff sim $(CONFIG) vcmi_load --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 2 --out build/signoff/vcmi_load

# comparator memory over 30 fixed-seed mismatch samples at typical
memory-mismatch: all
	signoff sim benches/mismatch.toml memory --corner tt --samples 30 -j 3 --out build/signoff/memory_mismatch

# tap probes at every corner, VFB held under the supply square wave and the full-window jump
PROBE_CORNERS := tt ss_hot ss_cold ff_cold

probes: all
	signoff sim $(CONFIG) probe_ripple --corner $(subst $(space),$(comma),$(PROBE_CORNERS)) --schematic -j 2 --out build/signoff/probe_ripple
	signoff sim $(CONFIG) probe_jump --corner $(subst $(space),$(comma),$(PROBE_CORNERS)) --schematic -j 2 --out build/signoff/probe_jump
	@for probe in ripple jump; do for corner in $(PROBE_CORNERS); do \
	  echo "== probe_$$probe $$corner (schematic)"; \
	  $(PYTHON) benches/probe_post.py $$probe --dir build/signoff/probe_$$probe/spec/probe_$$probe/$$corner || exit 1; \
	done; done

# comparators 16 and 17 around VFB under the supply square wave, at every corner
decompose: all
	@status=0; \
	signoff sim $(CONFIG) decompose --corner $(subst $(space),$(comma),$(PROBE_CORNERS)) --schematic -j 2 \
	  --out build/signoff/decompose || status=$$?; \
	for corner in $(PROBE_CORNERS); do \
	  echo "== decompose $$corner (schematic)"; \
	  $(PYTHON) benches/decompose_post.py --dir build/signoff/decompose/spec/decompose/$$corner || exit 1; \
	done; \
	exit $$status

# the same probe with the supply edge swept across the clock period, at typical
DECOMPOSE_EDGES := $(shell seq -s, 0 4 36 | sed 's/[0-9]*/&e-9/g')

decompose-sweep: all
	@status=0; \
	signoff sim $(CONFIG) decompose --corner tt --schematic --at ripple_edge=$(DECOMPOSE_EDGES) -j 2 \
	  --out build/signoff/decompose_sweep || status=$$?; \
	runs=$$(ls -d build/signoff/decompose_sweep/spec/decompose/tt_ripple_edge_* | awk -F_edge_ '{ print $$2, $$0 }' | sort -g | cut -d' ' -f2); \
	test $$(echo $$runs | wc -w) -eq $(words $(subst $(comma),$(space),$(DECOMPOSE_EDGES))) || { echo "decompose-sweep: runs missing"; exit 1; }; \
	for run in $$runs; do \
	  printf 'ripple_edge %-8s ' $${run##*_edge_}; \
	  $(PYTHON) benches/decompose_post.py --brief --dir $$run || exit 1; \
	done; \
	exit $$status

clean:
	rm -rf build
