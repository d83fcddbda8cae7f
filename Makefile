# ============================================================================
# Makefile                     Build, tests and sign-off of wisbit
# ============================================================================

SIGNOFF  ?= signoff
OPENVAF  ?= openvaf
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS     ?= ff_hot_1v08 ss_hot_1v32 ff_hot_wcs ss_cold_bcs
SHORT_BENCHES ?= wl_decoder trim_transfer sa_read power_up

.PHONY: all osdi patterns read record-wordline-open start-ramp crossings test signoff check clean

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
# Main job: the column reads the default pattern at typical
# ----------------------------------------------------------------------------
read: osdi
	@status=0; \
	$(SIGNOFF) sim signoff/wisbit.toml column_read --corner tt || status=$$?; \
	grep '^cell ' build/signoff/wisbit.sim.column_read/spec/column_read/tt/command.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Recorded run: word line held open after DONE, on a patched copy
# ----------------------------------------------------------------------------
record-wordline-open: osdi
	rm -rf build/wordline_open
	mkdir -p build/wordline_open
	tar --exclude=./build -cf - . | tar -xf - -C build/wordline_open
	cd build/wordline_open && patch -p1 < tests/cases/wordline_held_open.patch
	cd build/wordline_open && $(MAKE) osdi && \
	    $(SIGNOFF) sim signoff/wisbit.toml column_read --corner tt

# ----------------------------------------------------------------------------
# Start latches on a 100 us supply ramp, 40 mismatch samples a corner
# ----------------------------------------------------------------------------
# Kept out of check and out of signoff/, because each corner takes 40 runs of
# a 110 us transient.
start-ramp: osdi
	$(SIGNOFF) sim ramp/wisbit_ramp.toml start_ramp --corner ss_cold --samples 40
	$(SIGNOFF) sim ramp/wisbit_ramp.toml start_ramp --corner ff_hot --samples 40

# ----------------------------------------------------------------------------
# Short benches at the range crossings, once before the corners close
# ----------------------------------------------------------------------------
# Kept out of check and out of signoff/. Every run goes on after a failed
# one, and a copy of each run folder is kept under build/crossings/, because
# the next crossing of the same bench empties it.
crossings: osdi
	@status=0; \
	for bench in $(SHORT_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        keep=build/crossings/$$bench/$$corner; \
	        rm -rf $$keep; \
	        mkdir -p $$keep; \
	        echo "== $$bench at $$corner"; \
	        $(SIGNOFF) sim crossings/wisbit_crossings.toml $$bench --corner $$corner \
	            > $$keep/sim.log 2>&1 || status=1; \
	        cat $$keep/sim.log; \
	        cp -r build/signoff/wisbit_crossings.sim.$$bench/. $$keep/ 2>/dev/null || true; \
	    done; \
	done; \
	exit $$status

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
