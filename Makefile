# kedra: chopper-stabilised capacitively coupled instrumentation amplifier on IHP SG13G2 (sg13_lv)
# make sim [CORNER=...]  every bench at one corner through signoff sim, as a table (default tt_1v20_27c)
# make test              pytest of the measurement scripts, then signoff run (only SIGNOFF PASS is signed off)
# make tables            gm/ID tables of sg13_lv from ngspice sweeps, into build/tables
# make results, plots    the README's table and PNGs from the last signoff run (plots need matplotlib)
PYTHON ?= python3
CORNER ?= tt_1v20_27c
CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c

.PHONY: sim test pytest signoff tables plots results core model datasheet clean setup

# set-up on a fresh machine: the Python packages the scripts and tests import (once; build/ holds the stamp)
SETUP := build/.setup-done
$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $(SETUP)

setup: $(SETUP)

sim: $(SETUP)
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: unknown CORNER '$(CORNER)'; the corners are $(CORNERS)" >&2; exit 2;; esac
	$(PYTHON) scripts/sim.py --corner $(CORNER)

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	cat signoff/pending
	signoff run signoff/kedra.toml

tables: $(SETUP)
	$(PYTHON) scripts/tables.py --out build/tables

plots:
	$(PYTHON) scripts/plots.py --run build/signoff/kedra --out docs/plots

results:
	$(PYTHON) scripts/results_table.py --run build/signoff/kedra

core:
	@echo "make core: not built yet; it stands in signoff/pending (key kedra_layout)" >&2; exit 1

model datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending (key kedra_$@)" >&2; exit 1

clean:
	rm -rf build
