# issa-sizer build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

BUILD := build
PARAMS := design/csa/params.tcl
BENCHES := op pulse reset noise linearity leak

# device tables for the sizing tool
ISS := bin/iss $(wildcard lib/iss/*.tcl)
DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
TABLE_LENGTHS := 0.5 1 2 4 8
TABLE_CORNERS := tt ss ff
TABLE_TEMPS := -40 27 85

.PHONY: all netlist benches layout lef tables fits finger plots cace rings test check signoff clean

all: netlist benches layout lef tables fits finger plots cace

# schematic netlist
# A tcleval() that fails leaves "?" in place of its value and xschem goes
# on, so a netlist that holds one is removed.
netlist: $(BUILD)/netlist/csa.spice

$(BUILD)/netlist/csa.spice: design/csa/csa.sch design/csa/csa.sym $(PARAMS)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) design/csa/csa.sch
	@test -s $@
	@if grep -n -E '(^|=)\?' $@; then echo "$@: a size did not evaluate"; rm -f $@; exit 1; fi

# testbench decks
benches: $(BENCHES:%=$(BUILD)/benches/%.spice)

$(BUILD)/benches/%.spice: benches/%.sch benches/measure/%.spice design/csa/csa.sym design/csa/csa.sch $(PARAMS)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@
	@if grep -n -E '(^|=)\?' $@; then echo "$@: a size did not evaluate"; rm -f $@; exit 1; fi

# layout
layout: $(BUILD)/layout/csa.gds

$(BUILD)/layout/csa.gds: design/csa/layout.tcl design/csa/floorplan.tcl $(PARAMS)
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath design/csa/layout.tcl) < /dev/null
	@test -s $@

# LEF abstract, which the layout run writes beside the GDS
lef: $(BUILD)/lef/csa.lef

$(BUILD)/lef/csa.lef: $(BUILD)/layout/csa.gds
	@mkdir -p $(@D)
	cp $(<D)/csa.lef $@
	@test -s $@

# device tables, one ngspice run per corner and temperature
tables: $(DEVICES:%=$(BUILD)/tables/%/tt_27.csv)

$(BUILD)/tables/%/tt_27.csv: $(ISS)
	bin/iss characterise -dev $* -L "$(TABLE_LENGTHS)" -corners "$(TABLE_CORNERS)" \
		-temps "$(TABLE_TEMPS)" -out $(BUILD)/tables

# EKV fits of every table of a device
fits: $(DEVICES:%=$(BUILD)/fits/%.json)

$(BUILD)/fits/%.json: $(BUILD)/tables/%/tt_27.csv $(ISS)
	bin/iss fit ekv -dev $* -tables $(BUILD)/tables -out $(BUILD)/fits

# tables and fits at the finger width that the layout draws, for iss size
FINGER_W := 2
finger: $(DEVICES:%=$(BUILD)/finger/tables/%/tt_27.csv) $(DEVICES:%=$(BUILD)/finger/fits/%.json)

$(BUILD)/finger/tables/%/tt_27.csv: $(ISS)
	bin/iss characterise -dev $* -L "$(TABLE_LENGTHS)" -corners "$(TABLE_CORNERS)" \
		-temps "$(TABLE_TEMPS)" -w $(FINGER_W) -out $(BUILD)/finger/tables

$(BUILD)/finger/fits/%.json: $(BUILD)/finger/tables/%/tt_27.csv $(ISS)
	bin/iss fit ekv -dev $* -tables $(BUILD)/finger/tables -out $(BUILD)/finger/fits

# gm/ID and Cgg plots of the typical tables, the fits against them, the
# ENC of the input device at both ends of the pad range, and the least
# area of the CSA against its ENC target
ENC_PADS := 100f 400f
plots: $(DEVICES:%=$(BUILD)/plots/%_tt_27_gm_over_id.png) $(DEVICES:%=$(BUILD)/plots/%_tt_27_fit_gm.png) \
	$(ENC_PADS:%=$(BUILD)/plots/pfet_g5v0d10v5_tt_27_enc_%.png) $(BUILD)/plots/enc_area.png

$(BUILD)/plots/%_tt_27_gm_over_id.png: $(BUILD)/tables/%/tt_27.csv $(ISS)
	bin/iss plot tables -dev $* -corner tt -temp 27 -out $(BUILD)/plots

$(BUILD)/plots/%_tt_27_fit_gm.png: $(BUILD)/fits/%.json $(ISS)
	bin/iss plot fits -dev $* -corner tt -temp 27 -out $(BUILD)/plots

# The ENC plots take the input current and the fold sink of the CSA
ENC_DESIGN = $(shell echo 'source $(PARAMS); puts "-id $${I1}u -sink {[expr {$$M3_W * $$M3_M}] $$M3_L $${I3}u}"' | tclsh)

$(BUILD)/plots/pfet_g5v0d10v5_tt_27_enc_%.png: $(DEVICES:%=$(BUILD)/fits/%.json) $(PARAMS) $(ISS)
	bin/iss plot enc -dev pfet_g5v0d10v5 -cd $* -tp 50n $(ENC_DESIGN) -out $(BUILD)/plots

$(BUILD)/plots/enc_area.png: doc/reports/enc_area.csv doc/reports/enc_area_marks.csv $(ISS)
	bin/iss plot sweep -data doc/reports/enc_area.csv -marks doc/reports/enc_area_marks.csv -out $(BUILD)/plots

# CACE in a virtual environment; build/cace/install.txt records whether it
# installed, and so which path iss check csa takes
cace: $(BUILD)/cace/install.txt

$(BUILD)/cace/install.txt: scripts/install_cace.sh
	bash scripts/install_cace.sh

# the guard-ring rule on the built layout, or on GDS=FILE
GDS ?= $(BUILD)/layout/csa.gds
PYTHON_EXE ?= python3
rings: layout
	signoff extract signoff/csa.toml csa
	$(PYTHON_EXE) rules/guard_rings.py $(GDS) build/extracted/csa.spice

# unit tests
test: rings
	tclsh tests/run.tcl

# the CACE datasheet on the schematic at every corner, against the benches
check: all
	bin/iss check csa -source schematic

# whole sign-off run
signoff: all
	signoff run signoff/csa.toml

clean:
	rm -rf $(BUILD)
