# ============================================================================
# Makefile : simulation, tests and sign-off targets
# ============================================================================

CONFIG  := signoff/lulldolimit.toml
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

.PHONY: typical test unit signoff pending plots crossings clean

# ----------------------------------------------------------------------------
# Main job: the whole regulator at the typical corner
# ----------------------------------------------------------------------------

typical:
	@for bench in function limit quiescent loop_regulation loop_limit loop_replica; do \
		$(SIM) $$bench --corner tt --samples 0 | head -n 1 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests, as CI runs them
# ----------------------------------------------------------------------------

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Datasheet plots, from typical runs
# ----------------------------------------------------------------------------

plots:
	$(SIM) function --corner tt --samples 0 > /dev/null
	$(SIM) limit --corner tt --samples 0 > /dev/null
	$(SIM) load_burst --corner tt --samples 0 > /dev/null
	$(PYTHON) doc/plots.py build/signoff doc

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------

# A missed row still lets the record be written, and the target then fails.
CROSSINGS     := build/crossings.toml
CROSSINGS_OUT := build/signoff/crossings

crossings:
	rm -rf $(CROSSINGS_OUT)
	@status=0; \
	$(PYTHON) scripts/crossings.py $(CROSSINGS) --run $(CROSSINGS_OUT) || status=$$?; \
	$(PYTHON) doc/crossings_tables.py $(CROSSINGS) $(CROSSINGS_OUT) doc/crossings.rst || exit 1; \
	exit $$status

clean:
	rm -rf build
