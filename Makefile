# ----------------------------------------------------------------------------
# Makefile   simulation, tests and sign-off of CINDER-BUCK
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/cinder_buck.toml

.PHONY: sim test check table clean

# whole converter at typical, 30 mA
sim:
	$(SIGNOFF) sim $(CONFIG) eff --corner typical

test:
	$(PYTHON) -m unittest discover -s tests -v

# The verdict is read from the last line, because signoff exits 0 on OPEN too.
check: test
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending
	@verdict=$$(tail -n 1 build/signoff-run.log); \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make check: $$verdict" ;; \
	  *) echo "make check: signoff ended with '$$verdict'"; exit 1 ;; \
	esac

# README's table of results, from the last make check
table:
	$(PYTHON) tools/results_table.py build/signoff/cinder_buck/spec/values.csv --run "$(RUN)"

clean:
	rm -rf build
