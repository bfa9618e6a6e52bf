# Channel at typical, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/channel.toml
TYPICAL := transfer noise power
TYPICAL_RUNS := build/signoff/channel.typical
TOOLS := ngspice magic openvaf $(SIGNOFF) $(PYTHON) patch
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all typical convergence test tools pytest signoff blocks overrange nodeset crossings layout picture model model-fit \
	model-linearity model-calibration model-rate plots enc-sweep recovery settings-noise

all: typical

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not installed, see README.md"; exit 1; }; \
	done

# One signoff sim runs the benches side by side, one ngspice thread each, and extracts the core once.
typical: tools layout
	@$(SIGNOFF) sim $(CONFIG) $(TYPICAL) --corner tt --out $(TYPICAL_RUNS)
	@echo
	@$(PYTHON) -m measure.results $(TYPICAL_RUNS)/spec/table.md

pytest: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the drawn core, from its script; Magic runs in build/ so that no cell files land in the sources
layout: build/csa.gds

build/csa.gds: layout/csa.tcl layout/fix_gds.py
	@command -v magic >/dev/null 2>&1 || { echo "error: magic is not installed, see README.md"; exit 1; }
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/fix_gds.py build/csa.gds

picture: layout
	$(PYTHON) layout/picture.py

signoff: tools layout model
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Operating points of the channel's sign-off runs:"; \
	$(PYTHON) -m measure.convergence build/signoff/channel > build/convergence.txt || status=1; \
	tail -1 build/convergence.txt; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# block benches, outside sign-off
blocks: tools
	@for deck in $$(ls tb/blocks/*.sp); do \
	  echo "== $$deck"; (cd tb/blocks && ngspice -b $$(basename $$deck)) || exit 1; \
	done

# twice full scale in each range, each stage's excursion, extracted core at tt and slow, outside CI
overrange: tools layout
	$(SIGNOFF) sim tb/records.toml overrange --corner tt,slow --out build/records/overrange
	@for corner in tt slow; do echo "== $$corner"; grep "^range [01] " build/records/overrange/spec/overrange/$$corner/run.log; done

# first guesses for the operating point, after a circuit change
nodeset: tools layout
	$(PYTHON) -m measure.nodeset

# every run of the typical runs, or of RUNS, must find its operating point by Newton iteration alone
RUNS ?= $(TYPICAL_RUNS)
convergence:
	$(PYTHON) -m measure.convergence $(RUNS)

# every channel bench at the crossings of the corners, outside sign-off
CROSSINGS := cold_fast_passives,hot_low_supply,hot_low_supply_slow_passives,slow_mos_fast_passives,fast_mos_slow_passives
crossings: tools
	@# signoff sim fails wherever a row misses at a crossing, typical-only rows among them; measure/crossings.py
	@# judges the rows that apply to the crossings and fails on any value that is missing
	$(SIGNOFF) sim tb/crossings.toml transfer ratio noise stability power startup offset baseline settings --corner $(CROSSINGS) --out build/crossings \
	  || echo "signoff sim reports misses; the table below names those of the rows that apply"
	$(PYTHON) -m measure.crossings build/crossings/spec > doc/crossings.md

# the Verilog-A model; the model bench builds its own copy in each run folder
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@command -v openvaf >/dev/null 2>&1 || { echo "error: openvaf is not installed, see README.md"; exit 1; }
	mkdir -p build/model
	openvaf model/channel.va -o $@

# the model's parameters at tt, slow and fast, fitted on the extracted core by the model bench
model-fit: tools layout model
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast --out build/model_fit

# records on the model, outside CI
model-linearity: model-fit
	$(PYTHON) -m model.records linearity doc/model_linearity.md

model-calibration: model-fit
	$(PYTHON) -m model.records calibration doc/model_calibration.md

model-rate: model-fit
	$(PYTHON) -m model.records rate doc/model_rate.md

# ENC against detector capacitance and recovery after 10 times full scale, extracted core, outside CI
enc-sweep: tools layout
	$(SIGNOFF) sim tb/records.toml enc_sweep --corner tt,slow,fast --out build/records/enc_sweep
	$(PYTHON) -m measure.records enc build/records/enc_sweep --csv doc/enc_sweep.csv --page doc/enc_sweep.md

recovery: tools layout
	$(SIGNOFF) sim tb/records.toml recovery --corner tt,slow,fast --out build/records/recovery
	$(PYTHON) -m measure.records recovery build/records/recovery --page doc/recovery.md

# ENC at the 0.5, 1.5 and 2 us settings, extracted core, outside CI
settings-noise: tools layout
	$(SIGNOFF) sim $(CONFIG) settings_noise --corner tt,slow,fast --out build/settings_noise

# the datasheet's curves, from the last channel sign-off run and the ENC sweep
plots: picture
	$(PYTHON) -m measure.plots
