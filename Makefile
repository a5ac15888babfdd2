PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
# The flow bench reads both from the environment.
export FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT ?= /opt/pdk
CORNER ?= tt
RUNS ?= build/runs
JOBS ?= 3
APT_TOOLS = ngspice patch iverilog

.PHONY: setup sim test gds layout-plot signoff check pending results ring-alone ring-vring schmitt-trip headroom ring-held crossings crossings-trimup step-caps supply-events \
	ref-step1 ref-sign ref-segment ref-loop ref-broken ref-heads ref-single ref-budget ref-area ref-settle ref-drive ref-mismatch \
	ref-links ref-local-loops ref-c1 ref-c2 ref-c3 ref-c4 ref-corners trim-corners trim-reach model-sweeps model-spread model-agreement model-params gen signoff-schematic datasheet freq-supply startup-wave ref-temp plots model-plots flow clean

# SET-UP
# The stamp keeps the installs to one pass per clone, however many targets ask for them.
# A Debian system Python refuses plain pip installs, so the second form is tried there.
SETUP = build/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	@missing=""; for tool in $(APT_TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	@command -v signoff >/dev/null || { echo "signoff is not installed; nothing can be signed off without it" >&2; exit 1; }
	@$(PYTHON) -m pip --version >/dev/null 2>&1 || { apt-get update && apt-get install -y python3-pip; }
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt || \
	  $(PYTHON) -m pip install --no-cache-dir -q --break-system-packages -r requirements.txt
	@mkdir -p build && touch $@

# WHOLE CIRCUIT AT ONE CORNER
sim: setup
	signoff sim signoff/jolt_tempo.toml clock --corner $(CORNER)

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration runs on one core, because KLayout's DRC takes the cores that
# signoff is given and must run on one thread. It runs beside the others, which take the other
# cores, and its output is printed after theirs.
CORES ?= $(shell nproc)

signoff: setup gds
	@status=0; \
	echo "== signoff run signoff/tempo_ref.toml -j 1, beside the others"; \
	signoff run signoff/tempo_ref.toml -j 1 > build/tempo_ref.signoff.log 2>&1 & core=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/tempo_ref.toml) continue;; esac; \
	  echo "== signoff run $$config -j $$(( $(CORES) > 1 ? $(CORES) - 1 : 1 ))"; \
	  signoff run $$config -j $$(( $(CORES) > 1 ? $(CORES) - 1 : 1 )) || status=1; \
	done; \
	wait $$core || status=1; \
	echo "== signoff run signoff/tempo_ref.toml -j 1"; cat build/tempo_ref.signoff.log; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# README results table from the last signoff run
results:
	$(PYTHON) -m publish.results build/signoff/jolt_tempo/spec/values.csv build/signoff/tempo_ref/spec/values.csv \
	  --report build/signoff/jolt_tempo/report.json --report build/signoff/tempo_ref/report.json \
	  --run "CI of $$(date +%F)"

# The pending list is printed whatever the verdict.
check: setup gds
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	if [ $$status -eq 0 ]; then $(MAKE) --no-print-directory signoff || status=1; fi; \
	$(MAKE) --no-print-directory pending; exit $$status

# LAYOUT
gds:
	$(PYTHON_EXE) layout/tempo_ref.py build/gds/tempo_ref.gds

layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds/tempo_ref.gds doc/tempo_ref_layout.png

# LOGIC FLOW
# tempo_search through the kit's stock OpenROAD flow, results under build/flow
flow:
	flow/run.sh build/flow

# GENERATED NETLISTS
gen:
	$(PYTHON) spice/gen_trim.py
	$(PYTHON) spice/gen_ring.py

# RECORDED RUNS
ring-alone: setup
	$(PYTHON) -m design.ringruns supply --runs $(RUNS)

ring-vring: setup
	$(PYTHON) -m design.ringruns rail --runs $(RUNS)

ring-held: setup
	$(PYTHON) -m design.ringtemp --runs $(RUNS)

crossings: setup
	$(PYTHON) -m design.crossings --runs $(RUNS)

# The up-shifters' weakest case: ss, -40 C, 5.0 V with vccd at 1.62 V.
crossings-trimup: setup gds
	$(PYTHON) -m design.crossings --corners slow_5v --benches trimup --out doc/runs/crossings_trimup.txt --target crossings-trimup

step-caps: setup gds
	$(PYTHON) -m design.stepcaps --corner slow --runs $(RUNS)

# Two workers, each signoff sim and ngspice run on one thread.
supply-events: setup gds
	$(PYTHON) -m design.supplyevents --workers 2 --runs $(RUNS)

headroom: setup
	$(PYTHON) -m design.headroom --runs $(RUNS)

schmitt-trip: setup
	$(PYTHON) -m design.ringruns schmitt --runs $(RUNS)

ref-step1 ref-sign ref-segment ref-loop ref-broken ref-heads ref-budget: setup
	$(PYTHON) -m design.refdesign $(subst ref-,,$@)

ref-single: setup
	$(PYTHON) -m design.refdesign single --jobs $(JOBS)

ref-area: setup
	$(PYTHON) -m design.refarea --jobs $(JOBS)

ref-settle: setup
	$(PYTHON) -m design.refsettle --jobs $(JOBS)

ref-drive: setup
	$(PYTHON) -m design.refdrive --jobs $(JOBS)

# Link resistances come from the layout script, so this runs under the Python that has klayout.
ref-links: setup gds
	$(PYTHON_EXE) -m design.links

# The main loop's bench cuts vg. This cuts vnc and vbc the same way, on the schematic and the drawn core.
ref-local-loops: setup gds
	$(PYTHON) -m design.localloops --runs $(RUNS)

# Attempts on ref_drift_mismatch, each drawn and extracted, so they run under the Python that has klayout.
ref-c1 ref-c2 ref-c3 ref-c4: setup gds
	$(PYTHON_EXE) -m design.refattempts $(subst ref-,,$@) --jobs $(JOBS)

ref-mismatch: setup gds
	$(PYTHON) -m design.refmismatch signoff/jolt_tempo.toml --samples 200 --jobs $(JOBS)

model-sweeps: setup gds
	$(PYTHON) -m design.modelruns sweeps --jobs $(JOBS) --runs $(RUNS)

model-agreement: setup gds
	$(PYTHON) -m design.modelruns agreement --jobs $(JOBS) --runs $(RUNS)

# The process corners get fewer samples and no checks, because a sample there takes about 90 s of CPU.
SPREAD_CORNER_SAMPLES ?= 20

model-spread: setup gds
	$(PYTHON) -m design.modelruns spread --samples 200 --jobs $(JOBS) --runs $(RUNS)
	for corner in slow fast; do \
	  $(PYTHON) -m design.modelruns spread --corner $$corner --samples $(SPREAD_CORNER_SAMPLES) --checks 0 \
	    --jobs $(JOBS) --runs $(RUNS) || exit 1; \
	done

# The logic bench's parameter files, one a corner, from the modelparams bench's run folder
model-params: setup gds
	mkdir -p model/params
	for corner in tt slow fast; do \
	  rm -rf $(RUNS)/model-params_$$corner; \
	  signoff sim signoff/records/model.toml modelparams --corner $$corner --samples 0 -j 1 \
	    --out $(RUNS)/model-params_$$corner || exit 1; \
	  found=$$(find $(RUNS)/model-params_$$corner -name tempo.params); \
	  if [ $$(echo $$found | wc -w) -ne 1 ]; then \
	    echo "model-params: not one tempo.params under $(RUNS)/model-params_$$corner: $$found" >&2; exit 1; \
	  fi; \
	  cp $$found model/params/$$corner.params || exit 1; \
	done

trim-reach: setup gds
	$(PYTHON) -m design.trimruns --runs $(RUNS)

ref-corners trim-corners: setup
	for corner in tt slow fast; do \
	  signoff sim signoff/jolt_tempo.toml $(subst -corners,,$@) --corner $$corner \
	    --out $(RUNS)/$(subst -corners,,$@)_$$corner || exit 1; \
	done

# The datasheet's table is read from the last runs of `make signoff` and `make signoff-schematic`.
# The schematic configuration has no pending rows of its own, so its verdict is FAIL whenever a
# row is missed there, and only a run that wrote no report.json stops the target.
DATASHEET_RUN ?= the runs in build/signoff, tabled at commit $(shell git rev-parse --short HEAD)

signoff-schematic: setup gds
	grep -v '^layout = "build/gds' signoff/jolt_tempo.toml > build/schematic.toml
	signoff run build/schematic.toml -j $(JOBS) || test -f build/signoff/schematic/report.json

datasheet: setup
	$(PYTHON) -m publish.datasheet --run "$(DATASHEET_RUN)" --write doc/datasheet.rst

freq-supply: setup gds
	$(PYTHON) -m design.sheetruns supply --jobs $(JOBS)
	$(PYTHON) -m publish.plots freq_supply

startup-wave: setup gds
	$(PYTHON) -m design.sheetruns startup
	$(PYTHON) -m publish.plots startup

ref-temp: setup gds
	$(PYTHON) -m design.sheetruns ref --jobs $(JOBS)
	$(PYTHON) -m publish.plots ref_temp

plots: setup
	$(PYTHON) -m publish.plots transistors

model-plots: setup
	$(PYTHON) -m publish.plots model

clean:
	rm -rf build
