# ============================================================================
# Makefile : simulation, tests and sign-off targets
# ============================================================================

CONFIG  := signoff/lulldolimit.toml
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
SIM     := signoff sim $(CONFIG)
JOBS    ?= $(shell nproc)
TYPICAL := function limit quiescent loop_regulation loop_limit loop_replica restart recovery model

.PHONY: typical test unit layout signoff pending curves crossings lockout application clean

# ----------------------------------------------------------------------------
# Main job: the whole regulator at the typical corner
# ----------------------------------------------------------------------------

typical: build/pass_array.gds
	$(SIM) $(TYPICAL) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typical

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
# Datasheet curves, outside CI
# ----------------------------------------------------------------------------

# The noise curve reads the noise_density.csv of the model bench's tt run.
CURVES     := limit pin loop_regulation loop_capacitor load_step startup short short_start load_burst psrr line_step dropout_recovery noise
CURVES_OUT := build/curves
NOISE_CSV  := $(CURVES_OUT)/model/spec/model/tt/noise/noise_density.csv

curves: build/pass_array.gds
	$(PYTHON) doc/curves/curves.py --out $(CURVES_OUT) --doc doc --noise-csv $(NOISE_CSV) $(CURVES)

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
# Lockout runs, outside CI
# ----------------------------------------------------------------------------

# The record is written even when a row is missed, and the target then fails.
lockout:
	$(PYTHON) scripts/lockout.py build/lockout.toml build/signoff/lockout doc/lockout.rst

# ----------------------------------------------------------------------------
# Application ranges, outside CI
# ----------------------------------------------------------------------------

# Each set runs JOBS simulations at once; one at a time the target took
# about 2 hours.  A failed set still lets the document be written, and the
# target then fails.
APPLICATION := build/application

application: build/pass_array.gds
	rm -rf $(APPLICATION)
	@status=0; \
	for set in schematic crossing extracted; do \
		$(PYTHON) scripts/application.py $$set $(APPLICATION)/$$set.toml --run $(APPLICATION)/$$set --jobs $(JOBS) || status=1; \
	done; \
	$(PYTHON) doc/application_tables.py doc/application.rst $(APPLICATION) || exit 1; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Heat in a short, outside CI
# ----------------------------------------------------------------------------

# The limit runs on the schematic at tt in plain ngspice, first as it is and
# then for each I_REXT with the replica current raised by its warmer site.
# A shift beyond 0.5% fails and lists matched replica sites.
.PHONY: heat

heat:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/heat.py --out build/heat
