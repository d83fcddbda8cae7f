# ============================================================================
# Makefile                     Build, tests and sign-off of wisbit
# ============================================================================

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff check clean

all:

# ----------------------------------------------------------------------------
# Project tests, then sign-off of every configuration
# ----------------------------------------------------------------------------
test:
	$(TCLSH) tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
