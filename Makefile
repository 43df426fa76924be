# =============================================================================
# Makefile  RAGLO build, benches and sign-off
# =============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS     := tank
NETLISTS  := $(CELLS:%=build/%.spice)
CONFIG    := signoff/raglo.toml
CORNER    ?= typical

.PHONY: all netlists test signoff lo clean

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

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
