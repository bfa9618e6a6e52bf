# Channel at typical, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/channel.toml
TYPICAL := transfer noise power
TOOLS := ngspice $(SIGNOFF) $(PYTHON) patch

.PHONY: all typical test tools pytest signoff blocks overrange

all: typical

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not installed, see README.md"; exit 1; }; \
	done

typical: tools
	@for bench in $(TYPICAL); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@echo
	@$(PYTHON) -m measure.results $(foreach bench,$(TYPICAL),build/signoff/channel.sim.$(bench)/spec/table.md)

pytest: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: tools
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# block benches, outside sign-off
blocks: tools
	@for deck in $$(ls tb/blocks/*.sp | grep -v overrange); do \
	  echo "== $$deck"; (cd tb/blocks && ngspice -b $$(basename $$deck)) || exit 1; \
	done

# twice full scale in each range, each stage's excursion
overrange: tools
	cd tb/blocks && ngspice -b overrange.sp | grep "^range [01] "
