#==============================================================================
# Makefile   channel sizing, layout, tests and sign-off
#==============================================================================

SHELL   := bash
TARGETS := sizer/targets/channel.txt
LIMITS  := signoff/channel.limits.toml
CONFIG  := signoff/channel.toml
CELLS   := pseudo_resistor tia_amp aux_amp_oa1 aux_amp_oa2 bias comp_bank servo
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tables flicker-check supply-events sizes bank-fit layout layout-check digital verilog signoff unit test clean FORCE

all: tables sizes layout digital signoff

#------------------------------------------------------------------------------
# gm/ID tables
#------------------------------------------------------------------------------

DEVICES       := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
TABLE_CORNERS := tt_27 ss_85 ff_85 ss_0 ff_0 sf_0 fs_85
TABLES        := $(foreach device,$(DEVICES),$(foreach corner,$(TABLE_CORNERS),gmid/tables/$(device).$(corner).txt))

tables: gmid/summary.txt

gmid/summary.txt: $(TABLES) gmid/flicker.txt gmid/summary.tcl gmid/flicker_check.tcl sizer/gmid.tcl
	tclsh gmid/summary.tcl $@

gmid/tables/%.txt: gmid/sweep.tcl gmid/corners.txt sizer/spice.tcl
	tclsh gmid/sweep.tcl $(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)) $@ build/gmid/$*

#------------------------------------------------------------------------------
# 1/f check of the gm/ID tables
#------------------------------------------------------------------------------

FLICKER := $(TABLES:gmid/tables/%.txt=build/gmid/flicker/%.txt)

flicker-check: $(FLICKER)
	tclsh gmid/flicker_check.tcl merge gmid/flicker.txt $(FLICKER)
	tclsh gmid/summary.tcl gmid/summary.txt

# Every table is checked again on each call, as committed. The tables are
# left out of the prerequisites, so that no table is swept anew on the way.
$(FLICKER): build/gmid/flicker/%.txt: FORCE
	tclsh gmid/flicker_check.tcl check $(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)) gmid/tables/$*.txt build/gmid/flicker/$* $@

FORCE:

#------------------------------------------------------------------------------
# Supply events
#------------------------------------------------------------------------------

# A 10 ms ramp and two brown-outs at every corner, outside CI
EVENT_CORNERS := tt slow fast cold
EVENT_KINDS   := ramp_10ms dip_1v0 dropout_1ms
EVENTS        := $(foreach corner,$(EVENT_CORNERS),$(foreach kind,$(EVENT_KINDS),build/events/$(corner).$(kind).txt))

supply-events: build/events/table.txt
	cat $<

build/events/table.txt: $(EVENTS) bench/supply_events.tcl
	tclsh bench/supply_events.tcl table $@ $(EVENTS)

build/events/%.txt: bench/supply_events.sp bench/supply_events.tcl bench/channel_start.inc bench/channel_op.inc $(wildcard netlist/*.spice)
	mkdir -p build/events
	tclsh bench/supply_events.tcl run $(word 1,$(subst ., ,$*)) $(word 2,$(subst ., ,$*)) $@

#------------------------------------------------------------------------------
# Sizing and netlists
#------------------------------------------------------------------------------

sizes:
	mkdir -p build/sizer
	tclsh sizer/size.tcl $(TARGETS) $(LIMITS) netlist build/sizer

# Figures of the extracted bank that the sizer fits its unit on, outside CI.
# A new unit side redraws the bank, so sizes, layout and fit are repeated
# until the side stays.
bank-fit: build/gds/comp_bank.gds
	signoff extract $(CONFIG) comp_bank
	mkdir -p build/bank_fit
	tclsh sizer/bank_fit.tcl build/extracted/comp_bank.spice $(LIMITS) sizer/bank_fit.txt build/bank_fit

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/lib.tcl netlist/sizes.tcl
	mkdir -p build/gds build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null

# The servo places the OA cells as built
build/gds/servo.gds: build/gds/aux_amp_oa1.gds build/gds/aux_amp_oa2.gds

# OA_1 and OA_2 come from one generator, which takes the cell's name
build/gds/aux_amp_%.gds: layout/aux_amp.tcl layout/lib.tcl netlist/sizes.tcl
	mkdir -p build/gds build/magic/aux_amp_$*
	cd build/magic/aux_amp_$* && CELL=aux_amp_$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/aux_amp.tcl </dev/null

#------------------------------------------------------------------------------
# Layout check
#------------------------------------------------------------------------------

# Guard ring and VG shield of one cell, make layout-check CELL=tia_amp
# PARTS=ring for the ring alone
CELL  ?= channel
PARTS ?= ring shield

layout-check: build/gds/$(CELL).gds layout/check.tcl
	mkdir -p build/magic/check
	cd build/magic/check && GDS=../../gds/$(CELL).gds CELL=$(CELL) PARTS="$(PARTS)" magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/check.tcl </dev/null

#------------------------------------------------------------------------------
# Digital control
#------------------------------------------------------------------------------

MODULES := code_register iq_divider

# d_cosim ports in the order of Verilator's model, which puts edge inputs first
PORTS_code_register := SCLK LOAD RESET SDATA CODE
PORTS_iq_divider    := CLK RESET I IB Q QB

# Flags of the environment would reach g++ through Verilator's own makefile,
# so they are dropped. g++ then gets -Os, -fpic and Verilator's warning flags,
# and the Verilator makefile is read back to show that no -march is among them.
CLEAN_ENV := env -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u USER_CPPFLAGS -u USER_LDFLAGS

digital: $(MODULES:%=build/digital/%.so)

# Every vlnggen library exports the same names (Vlng and the Verilator
# runtime), and d_cosim opens them all into one global scope, so the second
# model would run the first one's code. Each library is therefore linked
# again from vlnggen's objects with -Bsymbolic, which binds it to its own.
build/digital/%.so: digital/%.v digital/check_library.tcl
	rm -rf build/digital/$* $@
	mkdir -p build/digital/$*
	cd build/digital/$* && $(CLEAN_ENV) ngspice vlnggen ../../../$< </dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; false; }
	test -f build/digital/$*/$*.so || { cat build/digital/$*/vlnggen.log; echo "vlnggen built no library of $*" >&2; false; }
	$(CLEAN_ENV) MAKEFLAGS= make -s -n -B -C build/digital/$*/$*_obj_dir -f Vlng.mk > build/digital/$*/commands.txt
	tclsh digital/check_library.tcl build/digital/$*/$*_obj_dir build/digital/$*/commands.txt $(PORTS_$*)
	cd build/digital/$*/$*_obj_dir && g++ --shared -Wl,-Bsymbolic verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a -pthread -o ../linked.so
	nm -D build/digital/$*/linked.so | grep -q ' T Cosim_setup$$'
	mv build/digital/$*/linked.so $@

# Icarus testbenches, which end in $$fatal on the first wrong output
verilog: $(MODULES:%=build/digital/%_tb.pass)

build/digital/%_tb.pass: digital/%_tb.v digital/%.v
	mkdir -p build/digital
	iverilog -g2012 -Wall -o build/digital/$*_tb $^
	set -o pipefail && vvp -n build/digital/$*_tb | tee build/digital/$*_tb.log
	grep -q '^$*: [0-9]* checks passed$$' build/digital/$*_tb.log
	touch $@

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

unit: digital
	tclsh tests/run.tcl

signoff: layout digital
	signoff run $(CONFIG)

# The test suites run on one core, so sign-off runs beside them.
test: digital
	$(MAKE) -j2 unit verilog signoff

clean:
	rm -rf build
