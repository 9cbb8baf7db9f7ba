CORNER ?= tt_27C_1v80
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := kelf_bias kelf_dac kelf_carray
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PICTURE ?= build/kelf_core.png
# the benches run on the extracted core; CORE= runs them on the schematic
EXTRACTED := build/extracted/kelf_core.spice
CORE ?= $(EXTRACTED)
ON_CORE = $(if $(CORE),--core $(CORE))

.PHONY: all netlists gmid trim operate capture codes offset supply-trace supply-split ripple crossings layout layout-picture extract model-fit model-temperature model-yield logic-dice trim-logic plots logic flow test check

all: check

# signoff compares these with the committed netlists
netlists:
	@for name in $(GENERATED); do $(PYTHON) spice/$$name.py build/spice/$$name.spice || exit 1; done

gmid:
	$(PYTHON) -m kelf.gmid --corner $(CORNER)

trim: $(CORE)
	$(PYTHON) -m kelf.trim trim --corner $(CORNER) $(ON_CORE)

operate: $(CORE)
	$(PYTHON) -m kelf.trim operate --corner $(CORNER) $(ON_CORE)

capture: $(CORE)
	$(PYTHON) -m kelf.trim capture --corner $(CORNER) $(ON_CORE)

codes: $(CORE)
	$(PYTHON) -m kelf.bench benches/codes.sp --corner $(CORNER) --out build/codes/$(CORNER) $(ON_CORE)
	$(PYTHON) -m kelf.codes build/codes/$(CORNER)

offset: $(CORE)
	$(PYTHON) -m kelf.bench benches/offset.sp --corner $(CORNER) --out build/offset/$(CORNER) $(if $(SHIFT),--param shift=$(SHIFT)) $(ON_CORE)

# f0 at code 16 between 1.62 V and 1.98 V with each leaf on a rail of its own, and over temperature (tt)
supply-trace: $(CORE)
	$(PYTHON) -m kelf.bench benches/supply_trace.sp --corner tt_27C_1v80 --out build/supply $(ON_CORE)
	$(PYTHON) -m kelf.supply build/supply

# the core's share split over its blocks, each on a rail of its own (schematic, tt)
supply-split:
	$(PYTHON) -m kelf.bench benches/core_supply_split.sp --corner tt_27C_1v80 --out build/supply_split
	$(PYTHON) -m kelf.supply build/supply_split --parts ota,dac,dda,carray

# supply ripple at 100 kHz and 2.5 MHz to out against VDD/2, code 16
ripple: $(CORE)
	$(PYTHON) -m kelf.bench benches/supply_ripple.sp --corner $(CORNER) --out build/ripple/$(CORNER) $(ON_CORE)

# draws kelf_core into build/layout (GDS and .mag), log in build/layout.log
GDS := build/layout/kelf_core.gds
define draw
	@mkdir -p build
	@$(MAGIC) layout/kelf_core.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s $(GDS) || { echo "layout: $(GDS) was not written" >&2; exit 1; }
	@echo "layout: $(GDS)"
endef

# each MIM size alone, extracted for the overlap that Magic counts on top of the kit's model
define overlap
	@$(MAGIC) layout/mim_overlap.tcl < /dev/null > build/mim_overlap.log 2>&1 || { cat build/mim_overlap.log; exit 1; }
endef

layout:
	$(draw)
	$(overlap)

$(GDS): $(wildcard layout/*.tcl)
	$(draw)

# the flat netlist of the drawn core with its wiring capacitance, by signoff's own extraction;
# the benches' targets redraw and re-extract only when a source has changed
extract: layout
	signoff extract signoff/kelf_core.toml kelf_core

$(EXTRACTED): $(GDS) $(wildcard spice/*.spice) signoff/kelf_core.toml
	signoff extract signoff/kelf_core.toml kelf_core

layout-picture:
	$(LAYOUT_PYTHON) layout/picture.py build/layout/kelf_core.gds $(PICTURE)

# crossings of the specification's ranges, run outside CI
CROSSING := ss_85C_1v62 ff_0C_1v98 ff_85C_1v62 ss_0C_1v62_passives_low ff_85C_1v98_passives_high
CROSSING_BENCHES := codes startup buffer_loop reference_loop
POST_STEP = $(PYTHON) -c "import sys, tomllib; benches = tomllib.load(open('signoff/kelf.toml', 'rb'))['bench']; \
	print(next((bench.get('post', '') for bench in benches if bench['name'] == sys.argv[1]), ''))"
CONDITIONS = $(PYTHON) -c "import sys; from kelf.corners import corner; point = corner(sys.argv[1]); \
	print(f'SIGNOFF_PROCESS={point.process} SIGNOFF_VDD={point.vdd:g} SIGNOFF_TEMP={point.temp:g}')"

# a missing deck, a failed run or a failed post step stops the target
crossings: $(CORE)
	@for bench in $(CROSSING_BENCHES); do \
		test -f benches/$$bench.sp || { echo "error: benches/$$bench.sp is missing"; exit 1; }; \
	done
	@for corner in $(CROSSING); do \
		conditions=$$($(CONDITIONS) $$corner) || exit 1; \
		for bench in $(CROSSING_BENCHES); do \
			folder=build/crossings/$$corner/$$bench; \
			echo "$$bench at $$corner ($$folder)"; \
			$(PYTHON) -m kelf.bench benches/$$bench.sp --corner $$corner --out $$folder $(ON_CORE) || exit 1; \
			post=$$($(POST_STEP) $$bench) || exit 1; \
			if [ -n "$$post" ]; then \
				env $$conditions SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$$folder $$post || exit 1; \
			fi; \
		done; \
	done

# the model fitted from block benches at one corner, with the wiring of the extracted core
model-fit: $(EXTRACTED)
	$(PYTHON) -m kelf.model fit --corner $(CORNER) --core $(EXTRACTED)

# model records: f0 against code over temperature (extracted and silicon readings), and the trim of 1000 model dice
model-temperature: $(EXTRACTED)
	$(overlap)
	$(PYTHON) -m kelf.model temperature --core $(EXTRACTED)

model-yield: $(EXTRACTED)
	$(PYTHON) -m kelf.model yield --dice 1000 --seed 1 --core $(EXTRACTED)

# the model's phase words that the logic bench feeds to kelf_trim (committed)
logic-dice: $(EXTRACTED)
	$(PYTHON) -m kelf.model dice --count 240 --seed 3 --core $(EXTRACTED)

# the production trim with kelf_trim in the loop through d_cosim
trim-logic: $(CORE)
	$(PYTHON) -m kelf.cosim --corner $(CORNER) $(ON_CORE)

# datasheet plots from the codes bench at three corners and the trim with the logic at tt
plots: $(CORE)
	$(PYTHON) doc/plots.py $(ON_CORE)

# the trim logic's benches in Icarus, and its stock OpenROAD flow (signoff runs both as benches)
logic:
	$(PYTHON) -m kelf.logic

flow:
	$(PYTHON) -m kelf.flow

test:
	$(PYTHON) -m pytest -q tests

check: netlists layout test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
