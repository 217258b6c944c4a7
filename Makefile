# ============================================================================
# Makefile  Build and test the ringamp design folder
# ============================================================================

TCLSH   ?= tclsh
DESIGN  ?= build/ra1
CONFIG  ?= signoff/mdac1p5.toml
SOURCES := $(wildcard bin/leerin lib/leerin/*.tcl)
LAYOUT  := $(wildcard lib/leerin/magic/*.tcl)

.PHONY: all size layout extract test check clean

all: extract

size: $(DESIGN)/design.json

layout: $(DESIGN)/layout/ringamp.gds

extract: $(DESIGN)/netlist/rcx/ringamp.spice

# Status 3 is a predicted miss: the folder is written, the miss printed and
# kept in signoff/pending, and the build goes on to judge the layout.
$(DESIGN)/design.json: $(SOURCES)
	$(TCLSH) bin/leerin size ringamp -stage mdac1p5 -cs 200f -fs 25e6 -vdd 1.2 -out $(DESIGN) || test $$? -eq 3

$(DESIGN)/layout/ringamp.gds: $(DESIGN)/design.json $(LAYOUT)
	$(TCLSH) bin/leerin layout $(DESIGN)

$(DESIGN)/netlist/rcx/ringamp.spice: $(DESIGN)/layout/ringamp.gds lib/leerin/extract.tcl
	$(TCLSH) bin/leerin extract $(DESIGN)

# tcltest alone
check:
	$(TCLSH) tests/all.tcl

# signoff runs in the background beside tcltest
test: all
	@mkdir -p build/test
	@rm -f build/test/*
	@( signoff run $(CONFIG) > build/test/signoff.out 2>&1; echo $$? > build/test/signoff.rc ) & \
	$(TCLSH) tests/all.tcl > build/test/tcltest.out 2>&1; echo $$? > build/test/tcltest.rc; \
	wait; \
	$(TCLSH) tests/summary.tcl build/test

clean:
	rm -rf build
