#==============================================================================
# Makefile   channel sizing, layout, tests and sign-off
#==============================================================================

SHELL   := bash
TARGETS := sizer/targets/channel.txt
LIMITS  := signoff/channel.limits.toml
CONFIG  := signoff/channel.toml
CELLS   := pseudo_resistor
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tables sizes layout signoff unit test clean

all: tables sizes layout signoff

#------------------------------------------------------------------------------
# gm/ID tables
#------------------------------------------------------------------------------

DEVICES       := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
TABLE_CORNERS := tt_27 ss_85 ff_85 ss_0 ff_0 sf_0 fs_85
TABLES        := $(foreach device,$(DEVICES),$(foreach corner,$(TABLE_CORNERS),gmid/tables/$(device).$(corner).txt))

tables: gmid/summary.txt

gmid/summary.txt: $(TABLES) gmid/summary.tcl sizer/gmid.tcl
	tclsh gmid/summary.tcl $@

gmid/tables/%.txt: gmid/sweep.tcl gmid/corners.txt sizer/spice.tcl
	tclsh gmid/sweep.tcl $(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)) $@ build/gmid/$*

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
