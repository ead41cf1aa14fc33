# ----------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of CINDER-BUCK
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/cinder_buck.toml
CORE    := signoff/cb_core.toml

.PHONY: sim layout picture test check crossings table clean

# whole converter at typical, 30 mA
sim: layout
	$(SIGNOFF) sim $(CONFIG) eff --corner typical

# drawn core, generated and never committed; always redrawn (seconds), so that a patched
# script is never hidden by an older GDS
layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd output=build/gds/cb_core.gds -r layout/cb_core.py

test:
	$(PYTHON) -m unittest discover -s tests -v

# The verdict is read from each last line, because signoff exits 0 on OPEN too.
check: test layout
	@mkdir -p build
	$(SIGNOFF) run $(CORE) 2>&1 | tee build/signoff-core.log
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending
	@echo "---------------------------------------------------------------- model against the loop benches"
	@status=0; \
	$(PYTHON) tools/model_agreement.py build/signoff/cinder_buck/spec > build/model-agreement.log || status=1; \
	cat build/model-agreement.log; \
	for log in build/signoff-core.log build/signoff-run.log; do \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make check: $$verdict" ;; \
	    *) echo "make check: signoff ended with '$$verdict'"; status=1 ;; \
	  esac; \
	done; \
	exit $$status

# picture of the drawn core for the documents
picture: layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -rd gds=build/gds/cb_core.gds -rd png=doc/cb_core.png -r tools/core_picture.py

# crossings of the corners, outside CI
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml 2>&1 | tee build/crossings.log

# README's tables of results, from the last make check
table:
	$(PYTHON) tools/results_table.py build/signoff/cinder_buck/spec/values.csv --run "$(RUN)" \
	  --source "with the core (bias, divider, comparator) extracted from its drawn layout and the other blocks on the schematic" \
	  --label "transistors, extracted core"
	$(PYTHON) tools/results_table.py build/signoff/cb_core/spec/values.csv --limits $(CORE) --marker core --run "$(RUN)" \
	  --source "on the core extracted from its drawn layout" --label "extracted"

clean:
	rm -rf build
