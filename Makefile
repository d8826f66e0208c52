#==============================================================================
# Makefile   channel sizing, layout, tests and sign-off
#==============================================================================

SHELL   := bash
TARGETS := sizer/targets/channel.txt
LIMITS  := signoff/channel.limits.toml
CONFIG  := signoff/channel.toml
CELLS   := pseudo_resistor
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sizes layout signoff unit test clean

all: sizes layout signoff

#------------------------------------------------------------------------------
# Sizing and netlists
#------------------------------------------------------------------------------

sizes:
	mkdir -p build/sizer
	tclsh sizer/size.tcl $(TARGETS) $(LIMITS) netlist build/sizer

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl netlist/sizes.tcl
	mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

unit:
	tclsh tests/run.tcl

signoff: layout
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
