# ============================================================================
# Makefile : simulation, tests and sign-off targets
# ============================================================================

CONFIG  := signoff/lulldolimit.toml
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
SIM     := signoff sim $(CONFIG)

.PHONY: typical test unit layout signoff pending plots crossings application clean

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

test: unit build/pass_array.gds signoff pending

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
# Layout of the pass array
# ----------------------------------------------------------------------------

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/pass_array.gds
	$(PYTHON) layout/picture.py build/pass_array.gds doc/pass_array_layout.png

# Magic carries on after an error in a sourced script, so the GDS is removed
# first and its absence is the failure.
build/pass_array.gds: layout/pass_array.tcl
	@mkdir -p build
	rm -f $@
	echo "source layout/pass_array.tcl" | $(MAGIC) > build/pass_array.magic.log 2>&1
	@test -s $@ || { tail -n 20 build/pass_array.magic.log; echo "layout: no $@"; exit 1; }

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

# The schematic runs first, because the extracted run takes the limit bench
# to its worst crossings.  A missed row still lets the record be written, and
# the target then fails.
CROSSINGS     := build/crossings.toml
CROSSINGS_OUT := build/signoff/crossings
EXTRACTED     := build/crossings_extracted.toml
EXTRACTED_OUT := build/signoff/crossings_extracted

crossings: build/pass_array.gds
	rm -rf $(CROSSINGS_OUT) $(EXTRACTED_OUT)
	@status=0; \
	$(PYTHON) scripts/crossings.py $(CROSSINGS) --run $(CROSSINGS_OUT) || status=$$?; \
	$(PYTHON) scripts/crossings.py $(EXTRACTED) --run $(EXTRACTED_OUT) --extracted $(CROSSINGS_OUT) || status=$$?; \
	$(PYTHON) doc/crossings_tables.py doc/crossings.rst $(CROSSINGS) $(CROSSINGS_OUT) $(EXTRACTED) $(EXTRACTED_OUT) || exit 1; \
	exit $$status

# ----------------------------------------------------------------------------
# Application ranges, outside CI
# ----------------------------------------------------------------------------

# The extracted set runs one simulation at a time and takes hours.  A failed
# set still lets the document be written, and the target then fails.
APPLICATION := build/application

application: build/pass_array.gds
	rm -rf $(APPLICATION)
	@status=0; \
	for set in schematic crossing extracted; do \
		$(PYTHON) scripts/application.py $$set $(APPLICATION)/$$set.toml --run $(APPLICATION)/$$set || status=1; \
	done; \
	$(PYTHON) doc/application_tables.py doc/application.rst $(APPLICATION) || exit 1; \
	exit $$status

clean:
	rm -rf build
