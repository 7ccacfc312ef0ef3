PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/viecol.toml
CORNER ?= tt

.PHONY: all function blocks test layout pictures signoff rules clean

all: test

# Whole circuit at one corner: frequency and swing
function:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# Block benches while designing
blocks:
	for bench in bank_block var_block bias_block buf_block; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# Drawn blocks, one KLayout script each, into build/gds
layout:
	mkdir -p build/gds
	for script in layout/*.py; do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $$script || exit 1; \
	done

# Layout pictures for the documents
pictures: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/layout_png.py \
		-rd gds=build/gds/vco_core.gds -rd png=doc/vco_core.png

signoff:
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Latch-up (LU.b) and wide-line spaces on the drawn layouts
rules:
	$(PYTHON) -m viecol.layout_rules build/gds/vco_core.gds vco_core build/gds/vco_bank.gds vco_bank

clean:
	rm -rf build
