# umami-gm build

# Delete a target whose recipe fails, because Magic writes the GDS before the marker step runs
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)/libs.tech

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
TCLSH := tclsh
PYTHON := $(or $(PYTHON_EXE),python3)
UMAMI := $(TCLSH) bin/umami-gm

# Debian packages of the tool and its tests; targets that draw plots add gnuplot-nox
PACKAGES := tcllib tcllib-critcl

BENCHES := tune_tb op_tb supply_tb psrr_tb thd_tb
NETLISTS := build/netlist/transconductor.spice $(BENCHES:%=build/netlist/%.spice)

.PHONY: all netlists layout check-layout check-rules layout-picture extract signoff margins size install-size predict compare-prediction install-prediction \
  prediction-study m1-finger wiring-floor mc tools tables fit compare-tables tables-study store-tables test clean

all: tools netlists layout signoff

netlists: $(NETLISTS)

# cell as a subcircuit, benches as top-level decks
build/netlist/transconductor.spice: xschem/transconductor.sch xschem/transconductor.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt transconductor ' $@

build/netlist/%.spice: xschem/%.sch xschem/transconductor.sym xschem/harness.sch xschem/harness.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

layout: build/layout/transconductor.gds

build/layout/transconductor.gds: layout/transconductor.tcl layout/draw.tcl layout/route.tcl layout/groups.tcl \
  layout/thick_oxide.py \
  lib/umami/netlist.tcl lib/umami/pkgIndex.tcl build/netlist/transconductor.spice
	@mkdir -p $(@D)
	@# Remove the old GDS first, because Magic exits with status 0 after an error outside a catch
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/transconductor.tcl > magic.log 2>&1 || { tail -40 magic.log; exit 1; }
	@test -s $@ || { tail -40 $(@D)/magic.log; echo "$@ was not written"; exit 1; }
	$(PYTHON) layout/thick_oxide.py $@

# centroids, dummies and mirrored rows of every matched group, from the GDS
check-layout: build/layout/transconductor.gds
	$(PYTHON) rules/layout_proof.py $<

# own measures of LU.b and the wide-line spacing, beside the kit's deck
check-rules: build/layout/transconductor.gds
	$(PYTHON) rules/latchup.py $<
	$(PYTHON) rules/wide_metal.py $<

# picture of the layout for doc/layout.md
layout-picture: build/layout/transconductor.gds
	$(PYTHON) layout/picture.py $< doc/transconductor_layout.png

signoff: netlists layout size compare-prediction
	signoff run signoff/transconductor.toml

# flat netlist of the layout with its wiring, as signoff simulates it
extract: build/extracted/transconductor.spice

build/extracted/transconductor.spice: build/layout/transconductor.gds build/netlist/transconductor.spice
	signoff extract signoff/transconductor.toml
	@test -s $@

# sized schematic, bench conditions, sizes and report under build/design, from the stored tables
size:
	$(UMAMI) size design/transconductor.tcl

# copy the sizer's outputs over xschem/ and design/; never run in CI
install-size:
	$(UMAMI) size --install design/transconductor.tcl

# Gm, the pole of eq. 5 and the bandwidth at every corner, from the sized cell and the extracted wiring
predict: netlists extract
	$(UMAMI) predict

# committed prediction against a fresh one, within the tolerances of doc/tables.md
compare-prediction: predict
	$(UMAMI) compare design/transconductor.predicted.csv build/design/transconductor.predicted.csv

# copy a fresh prediction over design/; never run in CI
install-prediction: netlists extract
	$(UMAMI) predict --install

# tune bench on the schematic and after extraction against the committed prediction, for doc/prediction.md
prediction-study: netlists layout
	$(TCLSH) benches/prediction_study.tcl

# gm of M1's finger against the finger of the device tables, for doc/prediction.md
m1-finger:
	@mkdir -p build/m1_finger
	cp $(KIT)/ngspice/.spiceinit benches/m1_finger.spice build/m1_finger/
	cd build/m1_finger && ngspice -b m1_finger.spice > ngspice.out 2> ngspice.err
	@! grep '^Error' build/m1_finger/ngspice.err
	@grep -E '^(temp_c|-?[0-9]+ )' build/m1_finger/ngspice.out

# capacitance of each pole net with the devices and straps alone, for doc/layout.md
wiring-floor: netlists
	$(TCLSH) benches/wiring_floor.tcl

# PSRR over 500 mismatch samples at every corner after extraction, for doc/monte_carlo.md; never run in CI
mc: PACKAGES += gnuplot-nox
mc: tools netlists extract
	$(TCLSH) benches/monte_carlo.tcl

# Install missing packages, then load the parts of tcllib that the tool uses
tools:
	bash bin/install-packages $(PACKAGES)
	@echo 'package require csv; package require sha256; package require cmdline; puts "tools: sha256 in C: $$::sha2::accel(critcl)"' | $(TCLSH)

# operating-point margins at every corner, for doc/transconductor.md
margins: netlists
	$(TCLSH) benches/margins.tcl

# device tables and the square-law fit, always rebuilt
tables:
	$(UMAMI) tables

fit: tables
	$(UMAMI) fit

# stored tables against rebuilt ones, within the tolerances of doc/tables.md
compare-tables: tables fit
	$(UMAMI) compare tests/cases/tables build/tables
	$(UMAMI) compare tests/cases/squarelaw.csv build/tables/squarelaw.csv

# fits of M1 and the input pair and the ratio of M1, for doc/tables.md
tables-study:
	$(TCLSH) benches/tables_study.tcl

# copy rebuilt tables over the stored ones; never run in CI
store-tables: tables fit
	@mkdir -p tests/cases/tables
	rm -f tests/cases/tables/*.csv
	cp build/tables/sg13_hv_*.csv tests/cases/tables/
	cp build/tables/squarelaw.csv tests/cases/squarelaw.csv

test: tools netlists layout
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
