SIGNOFF ?= signoff
CONFIG := signoff/tcam.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := function pattern search leakage energy discriminate offset

.PHONY: all setup netlists benches layout crossings plots timing integration memory model-params demo test signoff pending $(BENCHES) clean

all: netlists benches

# PYTHON PACKAGES: pytest for the tests, klayout and matplotlib for the layout and its plots
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest klayout matplotlib

# NETLISTS AND BENCHES
netlists:
	$(PYTHON) tools/gen_netlists.py

benches:
	$(PYTHON) tools/gen_benches.py

# DRAWN CORE: build/gds/tcam_sense.gds and the layout picture
layout: setup
	$(PYTHON) layout/tcam_sense.py

# CROSSINGS OUTSIDE THE LOCKED CORNERS AND MISMATCH RECORDS (outside CI)
crossings: all
	$(PYTHON) tools/crossings.py

# DATASHEET PLOTS: search waveform at ss, offset histogram and energy split at tt (one core)
plots: all layout
	$(PYTHON) tools/plots.py

# WRITE TIMING FOR THE DATASHEET: the leakage bench at every corner, rerun with the write nodes
timing: all layout
	$(PYTHON) tools/plots.py timing

# INTEGRATION TABLES OF THE DATASHEET AND THE PIN TIMING DIAGRAM (three runs at once)
integration: all layout
	$(PYTHON) tools/integration.py

# PEAK MEMORY OF ONE RUN OF EACH BENCH, WHICH SETS CI'S JOB COUNT (four runs at once)
memory: all layout
	$(PYTHON) tools/memory.py record --cores 4

# THE MODEL'S PARAMETERS AT SS FOR THE MARCH BENCH'S SLOW-CORNER RUNS (tb/tcam16x16_params_ss.vh)
# signoff exits non-zero at ss for the tt-only model_agreement row; the generator checks the rest
model-params: all layout
	$(SIGNOFF) sim $(CONFIG) model --corner ss -j 1 --out build/model_params > build/model_params.log 2>&1; \
		cat build/model_params.log
	$(PYTHON) tools/model_params.py --run-log build/model_params.log \
		build/model_params/spec/model/ss/parameters.txt ss $$(git rev-parse --short HEAD) tb/tcam16x16_params_ss.vh

# ONE BENCH AT ONE CORNER (make search CORNER=ss)
$(BENCHES): all layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# MAIN JOB: write and search a pattern on transistors at typical
# A row that stands in signoff/pending (replica_rate) is missed in the search run, so
# the runs count where every row was measured.
demo: all layout
	$(PYTHON) tools/signoff_run.py $(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) tools/signoff_run.py $(SIGNOFF) sim $(CONFIG) search --corner tt
	$(PYTHON) tools/show_run.py bench/function.sp build/signoff/tcam.sim.function/spec/function/tt/run.log \
		build/signoff/tcam.sim.search/spec/search/tt/run.log

# The extraction tests read build/gds/tcam_sense.gds.
test: setup all layout
	$(PYTHON) -m pytest -q tests

# WHOLE SIGN-OFF
signoff: all layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/tcam_sense.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
