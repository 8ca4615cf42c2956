# kedra: chopper-stabilised capacitively coupled instrumentation amplifier on IHP SG13G2 (sg13_lv)
# make sim [CORNER=...]  every bench at one corner through signoff sim: the rows judged there, then every figure
#                        (default tt_1v20_27c)
# make test              pytest of the measurement scripts, then the drawn core, its wide-metal spacing check and
#                        signoff run of both configurations (only SIGNOFF PASS is signed off)
# make core              the drawn core (klayout.db script on the kit's PCells) into build/layout, its wide-metal
#                        spacing check and its PNG
# make tables            gm/ID tables of sg13_lv from ngspice sweeps, into build/tables
# make results, plots    the README's table and PNGs from the last signoff run
# Python: a virtual environment in build/venv, made from PY3 with the packages of requirements.txt, first on PATH for
# every recipe (signoff's posts and command benches call python3), so that a system Python that refuses pip (an
# externally managed one) does not matter.
PY3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt_1v20_27c
CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c

.PHONY: sim test pytest signoff tables plots results core model model-long datasheet clean setup block logic flow

# set-up on a fresh machine: the venv and the Python packages the scripts and tests import (once; the stamp is in it)
SETUP := $(VENV)/.setup-done
$(SETUP): requirements.txt
	$(PY3) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $(SETUP)

setup: $(SETUP)

sim: $(SETUP)
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: unknown CORNER '$(CORNER)'; the corners are $(CORNERS)" >&2; exit 2;; esac
	$(PYTHON) layout/kedra_core.py
	$(PYTHON) scripts/sim.py --corner $(CORNER)

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	cat signoff/pending
	$(PYTHON) layout/kedra_core.py
	$(PYTHON) layout/wide_metal.py build/layout/kedra_core.gds
	signoff run signoff/kedra_core.toml
	signoff run signoff/kedra.toml

tables: $(SETUP)
	$(PYTHON) scripts/tables.py --out build/tables

# a block bench of benches/blocks/ from the project's root: make block BENCH=sc_cmfb_tran (plain ngspice; the decks
# load the kit's models from $PDK_ROOT and include their cell by its path from the root)
block:
	@test -n "$(BENCH)" && test -f benches/blocks/$(BENCH).sp || { echo "make block: BENCH=name of benches/blocks/NAME.sp" >&2; exit 2; }
	ngspice -b benches/blocks/$(BENCH).sp

plots: $(SETUP)
	$(PYTHON) scripts/plots.py --run build/signoff/kedra --out doc/plots

results: $(SETUP)
	$(PYTHON) scripts/results_table.py --run build/signoff/kedra

# the drawn core: layout/kedra_core.py (kit PCells through the klayout module) into build/layout/kedra_core.gds, and
# its PNG (doc/plots/kedra_core_layout.png, committed) from that GDS. layout/wide_metal.py checks the kit's rules
# M1.e/f and Mn.e/f, which signoff's drc check (the kit's KLayout deck) does not show (README, "Known issues")
core: $(SETUP)
	$(PYTHON) layout/kedra_core.py
	$(PYTHON) layout/wide_metal.py build/layout/kedra_core.gds
	$(PYTHON) layout/plot_core.py

# the real-number model at one corner: block runs, fit, the model in Icarus and the transistors' chopped gain
model: $(SETUP)
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make model: unknown CORNER '$(CORNER)'; the corners are $(CORNERS)" >&2; exit 2;; esac
	$(PYTHON) layout/kedra_core.py
	signoff sim signoff/kedra.toml model --corner $(CORNER)

# the model's long runs (not in CI, about 16 min): linearity over amplitude, an 8192-point spectrum, RRL settling,
# from the last make model's fit at CORNER, into doc/model_long_$(CORNER).md
model-long: $(SETUP)
	$(PYTHON) model/long.py --corner $(CORNER) --fit build/signoff/kedra.sim.model/spec/model/$(CORNER)/kedra_fit.svh

# the timing logic's Icarus benches (function over many releases, reset from X and random states, model gain at 2 kHz)
logic: $(SETUP)
	bash rtl/run_logic.sh

# the timing logic from RTL to checked GDS through the kit's flow (flow/), its figures, and its layout PNG
flow: $(SETUP)
	bash flow/run.sh
	$(PYTHON) flow/plot_layout.py

# the datasheet, doc/datasheet.md, from the last signoff runs of `make test` (scripts/datasheet.py simulates nothing)
datasheet: $(SETUP)
	$(PYTHON) scripts/datasheet.py --run build/signoff/kedra --core-run build/signoff/kedra_core

clean:
	rm -rf build
