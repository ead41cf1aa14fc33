# ----------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of CINDER-BUCK
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/cinder_buck.toml
CORE    := signoff/cb_core.toml

.PHONY: sim layout picture test check crossings curves table clean

# whole converter at typical, 30 mA
sim: layout
	$(SIGNOFF) sim $(CONFIG) eff --corner typical

# drawn core, generated and never committed; always redrawn (seconds), so that a patched
# script is never hidden by an older GDS
# Its extraction, with its parallel fingers merged, is the core that the
# converter's benches simulate. A core that fails LVS is still drawn, for lvs to judge (the
# fault fb_drain_on_pre_ref), and is left with no merged netlist, so that no bench runs an old one.
layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd output=build/gds/cb_core.gds -r layout/cb_core.py
	@rm -f build/extracted/cb_core.merged.spice
	@if $(SIGNOFF) extract $(CORE) cb_core; then \
	  $(PYTHON) tools/merge_extracted.py build/extracted/cb_core.spice build/extracted/cb_core.merged.spice; \
	else \
	  echo "make layout: cb_core does not match its schematic, so build/extracted/cb_core.merged.spice is not written"; \
	fi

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
	echo "---------------------------------------------------------------- CPU time, from signoff's logs"; \
	$(PYTHON) tools/cpu_time.py build/signoff/cb_core build/signoff/cinder_buck || status=1; \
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

# datasheet curves, outside CI: three typical runs on the extracted core (about 75 minutes on one
# thread), then the plots, with the model's CORNER/model.json files from MODEL_RUN and the
# transistor points from SIGNOFF_RUN, a sign-off run's spec folder
# signoff empties a run folder as it starts, so the commit is taken before each run and written after it.
curves: layout
	@test -n "$(MODEL_RUN)" || { echo "make curves: MODEL_RUN must name the model's run folder, holding CORNER/model.json"; exit 1; }
	@test -n "$(SIGNOFF_RUN)" || { echo "make curves: SIGNOFF_RUN must name a sign-off run's spec folder"; exit 1; }
	@for corner in typical slow fast; do \
	  test -f $(MODEL_RUN)/$$corner/model.json || { echo "make curves: no $(MODEL_RUN)/$$corner/model.json"; exit 1; }; \
	done
	@test -d $(SIGNOFF_RUN) || { echo "make curves: no folder $(SIGNOFF_RUN)"; exit 1; }
	@for bench in steady startup load_step; do \
	  commit=$$(git rev-parse --short HEAD) || exit 1; \
	  $(SIGNOFF) sim curves/curves.toml $$bench --corner typical -j 1 --out build/curves/$$bench || exit 1; \
	  echo $$commit > build/curves/$$bench/commit.txt; \
	done
	$(PYTHON) tools/curves.py steady --run build/curves/steady --out doc/steady.png
	$(PYTHON) tools/curves.py startup --run build/curves/startup --out doc/startup.png
	$(PYTHON) tools/curves.py load_step --run build/curves/load_step --out doc/load_step.png
	$(PYTHON) tools/curves.py efficiency $(foreach corner,typical slow fast,--model $(MODEL_RUN)/$(corner)/model.json) --signoff $(SIGNOFF_RUN) --out doc/efficiency.png
	$(PYTHON) tools/curves.py losses $(foreach corner,typical slow fast,--model $(MODEL_RUN)/$(corner)/model.json) --out doc/losses.png

# README's tables of results, from the last make check
table:
	$(PYTHON) tools/results_table.py build/signoff/cinder_buck/spec/values.csv --run "$(RUN)" \
	  --source "with the core (bias, divider, comparator) extracted from its drawn layout and the other blocks on the schematic" \
	  --label "transistors, extracted core"
	$(PYTHON) tools/results_table.py build/signoff/cb_core/spec/values.csv --limits $(CORE) --marker core --run "$(RUN)" \
	  --source "on the core extracted from its drawn layout" --label "extracted"

clean:
	rm -rf build
