CORNER ?= tt_27C_1v80
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := kelf_bias kelf_dac kelf_carray

.PHONY: all netlists gmid trim operate capture codes offset test check

all: check

# signoff compares these with the committed netlists
netlists:
	@for name in $(GENERATED); do $(PYTHON) spice/$$name.py build/spice/$$name.spice || exit 1; done

gmid:
	$(PYTHON) -m kelf.gmid --corner $(CORNER)

trim:
	$(PYTHON) -m kelf.trim trim --corner $(CORNER)

operate:
	$(PYTHON) -m kelf.trim operate --corner $(CORNER)

capture:
	$(PYTHON) -m kelf.trim capture --corner $(CORNER)

codes:
	$(PYTHON) -m kelf.bench benches/codes.sp --corner $(CORNER) --out build/codes/$(CORNER)
	$(PYTHON) -m kelf.codes build/codes/$(CORNER)

offset:
	$(PYTHON) -m kelf.bench benches/offset.sp --corner $(CORNER) --out build/offset/$(CORNER) $(if $(SHIFT),--param shift=$(SHIFT))

test:
	$(PYTHON) -m pytest -q tests

check: netlists test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
