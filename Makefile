# =============================================================================
# Makefile  RAGLO build, benches and sign-off
# =============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS     := tank vco_core divider lo_buffer fb_buffer bias
NETLISTS  := $(CELLS:%=build/%.spice)
CONFIG    := signoff/raglo.toml
CORNER    ?= typical

.PHONY: all netlists test signoff check lo quad300 crossings clean

all: netlists

# -----------------------------------------------------------------------------
# Schematic netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a HOME holding .xschem, and an in-memory undo buffer when
# several netlisters start at once.
build/%.spice: xschem/%.sch | build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build $<
	test -s $@

build/home/.xschem:
	mkdir -p $@

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

bench-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

lo: bench-lo

# Quadrature over 300 mismatch samples at typical, about 160 CPU-minutes.
# The result is kept in doc/results/, failures too.
quad300: netlists
	mkdir -p doc/results
	{ echo "Written by make quad300: signoff sim of the quad bench, 300 mismatch samples at typical, on the schematic."; \
	  signoff sim $(CONFIG) quad --corner typical --samples 300 2>&1; } > doc/results/quad300.txt; \
	  status=$$?; cat doc/results/quad300.txt; exit $$status

# Each block's shortest bench, the whole circuit and the range search at the
# crossed corners, about 60 CPU-minutes. The result is kept in doc/results/,
# failures too.
CROSSINGS       := x_ss_bcs_cold,x_ss_bcs_hot,x_ss_cold_high,x_tt_hot_low,x_ff_hot_low,x_ff_wcs_cold
CROSSING_BENCHES := tank core_op inductor divider_op buffer_op lo startup range

crossings: netlists
	mkdir -p doc/results
	{ echo "Written by make crossings: signoff sim of benches/crossings.toml at its crossed corners, outside CI."; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) 2>&1; } > doc/results/crossings.txt; \
	  status=$$?; cat doc/results/crossings.txt; exit $$status

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# Tests, then the whole sign-off. Only SIGNOFF PASS is signed off; OPEN
# means that every failure stands in signoff/pending, which is printed.
check: netlists
	python3 -m pytest -q tests
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; \
	  cat build/signoff.log; \
	  echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; \
	  test $$status -eq 0 && tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
