CORNER ?= tt_27C_1v80
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := kelf_bias kelf_dac kelf_carray
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PICTURE ?= build/kelf_core.png
# the benches run on the extracted blocks (the core's extraction, with the bias's and the reference's
# beside it); CORE= runs them on the schematics
EXTRACTED := build/extracted/kelf_core.spice
CORE ?= $(EXTRACTED)
ON_CORE = $(if $(CORE),--core $(CORE))

.PHONY: all netlists gmid trim operate capture codes offset supply-trace supply-split ripple powerdown crossings powerdown-records layout layout-picture floorplan extract model-fit model-temperature model-yield logic-dice trim-logic plots logic flow test check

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

# supply current with ena low and wake-up from ena rising, code 16
powerdown: $(CORE)
	$(PYTHON) -m kelf.bench benches/powerdown.sp --corner $(CORNER) --out build/powerdown/$(CORNER) $(ON_CORE)
	$(PYTHON) -m kelf.powerdown --folder build/powerdown/$(CORNER)

# supply ripple at 100 kHz and 2.5 MHz to out against VDD/2, code 16
ripple: $(CORE)
	$(PYTHON) -m kelf.bench benches/supply_ripple.sp --corner $(CORNER) --out build/ripple/$(CORNER) $(ON_CORE)

# each drawn block's script layout/BLOCK.tcl writes build/layout/BLOCK.gds, its cells in build/layout/BLOCK/
BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/kelf_*.tcl))
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

layout-%:
	@mkdir -p build/layout
	@$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s build/layout/$*.gds || { echo "layout: build/layout/$*.gds was not written" >&2; exit 1; }
	@echo "layout: build/layout/$*.gds"

# each MIM size alone, extracted for the overlap that Magic counts on top of the kit's model
define overlap
	@$(MAGIC) layout/mim_overlap.tcl < /dev/null > build/mim_overlap.log 2>&1 || { cat build/mim_overlap.log; exit 1; }
endef

layout: $(addprefix layout-,$(BLOCKS))
	$(overlap)

build/layout/%.gds: $(wildcard layout/*.tcl)
	@$(MAKE) --no-print-directory layout-$*

# the flat netlists of the drawn blocks with their wiring capacitance, by signoff's own extraction;
# the benches' targets redraw and re-extract only when a source has changed
define extract_blocks
	@for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block || exit 1; done
endef

extract: layout
	$(extract_blocks)

$(EXTRACTED): $(GDS) $(wildcard spice/*.spice) $(wildcard signoff/kelf_*.toml)
	$(extract_blocks)

layout-picture:
	$(LAYOUT_PYTHON) layout/picture.py build/layout/kelf_core.gds $(PICTURE)

# the macro's floor plan with its area, each drawn block checked against its outline
floorplan: $(GDS)
	$(PYTHON) layout/floorplan.py doc/floorplan.png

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

# the power-down benches at the corners and crossings, outside CI
# each post step is the module named after its bench, and a missing deck, a failed run or a failed post step stops the target
# every run folder keeps its figures beside the hashes of the project's netlists that the run read
POWERDOWN_CORNERS := tt_27C_1v80 ss_0C_1v62 ff_85C_1v98 $(CROSSING)
POWERDOWN_BENCHES := powerdown powerdown_ramp powerdown_toggle

powerdown-records: $(CORE)
	@for bench in $(POWERDOWN_BENCHES); do \
		test -f benches/$$bench.sp || { echo "error: benches/$$bench.sp is missing"; exit 1; }; \
	done
	@for corner in $(POWERDOWN_CORNERS); do \
		for bench in $(POWERDOWN_BENCHES); do \
			folder=build/powerdown_records/$$corner/$$bench; \
			echo "$$bench at $$corner ($$folder)"; \
			rm -rf $$folder; \
			$(PYTHON) -m kelf.bench benches/$$bench.sp --corner $$corner --out $$folder $(ON_CORE) || exit 1; \
			$(PYTHON) -m kelf.$$bench --folder $$folder > $$folder/figures.txt || { cat $$folder/figures.txt; exit 1; }; \
			sed -n 's/^\.include //p' $$folder/$$bench.sp | grep -v /sky130A/ | xargs sha256sum > $$folder/netlists.txt || exit 1; \
			cat $$folder/figures.txt; \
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
