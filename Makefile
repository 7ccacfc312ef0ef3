PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG = signoff/viecol.toml
CORNER ?= tt

# Drawn blocks, one KLayout script each, writing build/gds/CELL.gds
LAYOUTS = vco_core vco_bank
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all layout pictures datasheet function blocks stress-sweep logic flow band-table test signoff rules clean

all: test

# The kit's PCell library writes a fixed file name in the temp folder while it loads, so two
# builds at once can delete each other's copy. Each KLayout run gets a temp folder of its own.
klayout_run = scratch=$$(mktemp -d) || exit 1; \
	TMPDIR=$$scratch $(KLAYOUT) -zz $(1); status=$$?; \
	rm -rf $$scratch; [ $$status -eq 0 ] || exit 1

layout:
	for cell in $(LAYOUTS); do \
		$(call klayout_run,-r layout/$$cell.py); \
	done

# Layout pictures in doc/, committed
pictures: layout
	for cell in $(LAYOUTS); do \
		$(call klayout_run,-rd cell=$$cell -r layout/picture.py); \
	done

# Datasheet plots in doc/, committed, from the figures of the last `make signoff`
datasheet: pictures
	$(PYTHON) -m viecol.datasheet build/signoff/viecol doc

# Whole circuit at one corner: frequency and swing
function: layout
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# Block benches while designing
blocks: layout
	for bench in bank_block var_block bias_block buf_block; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Stress over band, amplitude code and tuning end at fast_cold, in build/signoff/stress_sweep
stress-sweep: layout
	$(SIGNOFF) sim $(CONFIG) stress_sweep --corner fast_cold --out build/signoff/stress_sweep
	cat build/signoff/stress_sweep/spec/stress_sweep/fast_cold/command.log

# Trim register in Icarus, outside signoff, with its logs in build/logic
logic:
	SIGNOFF_DIR=build/logic PYTHONPATH=. $(PYTHON) benches/logic.py

# Trim register through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# The band trim's one table, the model at tt, committed as viecol/band_table.py
band-table: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/signoff/band_table
	$(PYTHON) -m viecol.write_band_table build/signoff/band_table/spec/model/tt/command.log > build/band_table.py
	mv build/band_table.py viecol/band_table.py

test:
	$(PYTHON) -m pytest -q tests

# The small configurations run on two cores each beside the whole circuit's, whose long runs
# would otherwise leave most cores idle while they wait. Each log is printed once all have ended.
signoff: layout
	mkdir -p build/signoff; \
	pids=""; names=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		case $$name in viecol) cores="";; *) cores="-j 2";; esac; \
		$(SIGNOFF) run $$cores $$config > build/signoff/$$name.log 2>&1 & \
		pids="$$pids $$!"; names="$$names $$name"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $$names; do echo "== signoff $$name"; cat build/signoff/$$name.log; done; \
	exit $$status

# Latch-up (LU.b) and wide-line spaces on the drawn layouts
rules:
	$(PYTHON) -m viecol.layout_rules build/gds/vco_core.gds vco_core build/gds/vco_bank.gds vco_bank

clean:
	rm -rf build
