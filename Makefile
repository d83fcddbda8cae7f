# ============================================================================
# Makefile                     Build, tests and sign-off of wisbit
# ============================================================================

SIGNOFF  ?= signoff
OPENVAF  ?= openvaf
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all osdi patterns read test signoff check clean

all: osdi

# ----------------------------------------------------------------------------
# Breakdown spot model
# ----------------------------------------------------------------------------
osdi: build/osdi/spot.osdi

build/osdi/spot.osdi: models/puf_spot.va
	mkdir -p build/osdi
	$(OPENVAF) $< -o $@

# ----------------------------------------------------------------------------
# Spot patterns, generated and committed
# ----------------------------------------------------------------------------
patterns:
	$(TCLSH) tests/cases/make_patterns.tcl

# ----------------------------------------------------------------------------
# Project tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
test: osdi
	$(TCLSH) tests/all.tcl

signoff: osdi
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
