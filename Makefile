# ORASIS build and verification

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
HOME ?= $(CURDIR)/build/home

LEAVES := ibias vref supply_mux ldo uvlo ovp ctrl
NETLISTS := $(LEAVES:%=build/%.spice) build/ldo_tian.spice build/orasis_tian.spice build/ovp_tian.spice build/orasis_ovp_loop.spice

.PHONY: all netlists layout extracted pictures coldstart signoff robustness mismatch crossings records psrr noise inrush plots model_fit slow_ramp efficiency quiescent clean
all: netlists layout extracted

netlists: $(NETLISTS)

# Netlist one xschem leaf into build/
build/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build "$(HOME)/.xschem"
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile cells/xschemrc -o build $< >build/$*.xschem.log 2>&1 || { cat build/$*.xschem.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Break the pass gate and the follower gate out for the loop bench
# Each drive side reaches its port through a 0 V source, so the nets pg and ea_out and the nodesets on them stay.
build/ldo_tian.spice: build/ldo.spice Makefile
	@echo "deriving ldo_tian"
	@sed -e 's/^\.subckt ldo \(.*\)$$/.subckt ldo_tian \1 gate_drive pass_gate ea_drive follower_gate/' \
	    -e 's/^\(XMP1 [^ ]*\) pg /\1 pass_gate /' \
	    -e 's/^\(XMF1 [^ ]*\) ea_out /\1 follower_gate /' \
	    -e '/^\.ends/i Vgate_drive pg gate_drive 0' \
	    -e '/^\.ends/i Vea_drive ea_out ea_drive 0' $< >$@.tmp
	@test "$$(grep -c '^\.subckt ldo_tian ' $@.tmp) $$(grep -c '^XMP1 [^ ]* pass_gate ' $@.tmp) $$(grep -c '^XMF1 [^ ]* follower_gate ' $@.tmp)" = "1 1 1" \
	    || { echo "no single pass device on pg and follower on ea_out in $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# The top level with ldo_tian in place of ldo, its breaks brought out as ports
build/orasis_tian.spice: cells/orasis.spice Makefile
	@echo "deriving orasis_tian"
	@sed -e 's/^\.subckt orasis \(.*\)$$/.subckt orasis_tian \1 gate_drive pass_gate ea_drive follower_gate/' \
	    -e 's/^\(xldo .*\) ldo$$/\1 gate_drive pass_gate ea_drive follower_gate ldo_tian/' \
	    -e 's/^\.ends orasis$$/.ends orasis_tian/' $< >$@.tmp
	@test "$$(grep -c '^\.subckt orasis_tian ' $@.tmp) $$(grep -c ' ldo_tian$$' $@.tmp)" = "1 1" \
	    || { echo "no single ldo instance in $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Break the shunt gate out for the clamp's loop bench
# The amplifier side reaches its port through a 0 V source, so the net drive and its nodeset stay.
build/ovp_tian.spice: build/ovp.spice Makefile
	@echo "deriving ovp_tian"
	@sed -e 's/^\.subckt ovp \(.*\)$$/.subckt ovp_tian \1 gate_drive shunt_gate/' \
	    -e 's/^\(XM10 [^ ]*\) drive /\1 shunt_gate /' \
	    -e '/^\.ends/i Vgate_drive drive gate_drive 0' $< >$@.tmp
	@test "$$(grep -c '^\.subckt ovp_tian ' $@.tmp) $$(grep -c '^XM10 [^ ]* shunt_gate ' $@.tmp)" = "1 1" \
	    || { echo "no single shunt device on drive in $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# The top level with ovp_tian, the shunt gate broken out and ovp_tap split into the UVLO's tap and
# the amplifier's input
build/orasis_ovp_loop.spice: cells/orasis.spice Makefile
	@echo "deriving orasis_ovp_loop"
	@sed -e 's/^\.subckt orasis \(.*\)$$/.subckt orasis_ovp_loop \1 gate_drive shunt_gate tap_uvlo tap_ovp/' \
	    -e 's/^\(xuvlo .*\) ovp_tap uvlo$$/\1 tap_uvlo uvlo/' \
	    -e 's/^\(xovp .*\) ovp_tap ovp$$/\1 tap_ovp gate_drive shunt_gate ovp_tian/' \
	    -e 's/^\.ends orasis$$/.ends orasis_ovp_loop/' $< >$@.tmp
	@test "$$(grep -c ' tap_uvlo uvlo$$' $@.tmp) $$(grep -c ' shunt_gate ovp_tian$$' $@.tmp)" = "1 1" \
	    || { echo "no single uvlo and ovp instance in $<"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# Drawn core: one KLayout script a cell, placing the kit's PCells
DRAWN := supply_mux vref
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	@$(KLAYOUT) -r $< >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@cat build/gds/$*.log

# The reference's extracted netlist with the npn13G2 self-heating off, as in its schematic
# Magic's extraction keeps no instance parameter beyond the device's size, so selft=0 is put back on
# the four npn13G2; the sign-off checks this netlist against the schematic and Magic's capacitance.
extracted: build/extracted/vref_selft0.spice

build/extracted/vref_selft0.spice: build/gds/vref.gds build/vref.spice signoff/vref.toml
	@signoff extract signoff/vref.toml vref >build/extracted.log 2>&1 || { cat build/extracted.log; exit 1; }
	@sed 's/^\(X[0-9]* vbe vbe VSS VSS npn13g2 nx=1\)$$/\1 selft=0/' build/extracted/vref.spice >$@.tmp
	@test "$$(grep -c 'npn13g2 nx=1 selft=0$$' $@.tmp)" = "4" || { echo "expected four npn13g2 in build/extracted/vref.spice"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@echo "extracted vref with selft=0 on its npn13G2"

# Small pictures of the drawn cells for the documents (committed)
pictures: layout
	@for cell in $(DRAWN); do GDS=build/gds/$$cell.gds PNG=doc/layout_$$cell.png $(KLAYOUT) -r layout/picture.py || exit 1; done

# Datasheet plots of the extracted core (about two minutes)
# CI starts on a fresh machine, so gnuplot is installed here when it is missing. Pictures are drawn
# into build/plots and copied into doc/ only after gnuplot has drawn every one.
plots: netlists layout extracted efficiency slow_ramp
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	@tclsh scripts/plots.tcl
	@echo "plots: drawing"
	@gnuplot scripts/plots.gp
	@cp build/plots/plot_*.png doc/
	@echo "plots: wrote $$(cd build/plots && ls plot_*.png | sed 's|^|doc/|' | tr '\n' ' ')"

# Cold start of the whole regulator at the typical corner
coldstart: netlists
	signoff sim signoff/orasis.toml coldstart --corner tt

# Whole sign-off run (minutes)
signoff: netlists
	signoff run signoff/orasis.toml

# Shortest bench of each block at the crossing corners, outside CI (about half an hour)
CROSSING_BENCHES := iref_start ref_tc mux_drop line uvlo ovp coldstart loop startup startup_load
CROSSING_CORNERS := slow_hot,fast_cold,fast_hot_low,ss_bcs_passives,ff_wcs_passives
crossings: netlists layout
	signoff sim signoff/crossings/orasis.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 6 --out build/signoff/crossings

# Supply rejection, output noise and cold-start inrush for the datasheet, outside CI
records: netlists layout extracted
	signoff sim signoff/records/orasis.toml psrr noise inrush --corner tt,slow,fast -j 2 --out build/signoff/records

# One of those records alone
psrr noise inrush: netlists layout extracted
	signoff sim signoff/records/orasis.toml $@ --corner tt,slow,fast -j 2 --out build/signoff/records_$@

# Model fitted at the three corners from the block benches and held to the transistors (minutes)
MODEL_CARDS := $(foreach corner,tt slow fast,build/signoff/model_fit/spec/model_fit/$(corner)/orasis_model.spice)
model_fit: $(MODEL_CARDS)

$(MODEL_CARDS) &: model/orasis.va benches/model_fit.tcl benches/fit.tcl $(NETLISTS) build/extracted/vref_selft0.spice build/gds/supply_mux.gds
	signoff sim signoff/orasis.toml model_fit --corner tt,slow,fast -j 3 --out build/signoff/model_fit

# Records from the fitted model, outside CI: each writes doc/record_NAME.rst and build/plots/NAME.dat
slow_ramp efficiency quiescent: $(MODEL_CARDS)
	tclsh scripts/model_records.tcl $@

# Transient figures rerun with the step limit halved and abstol a decade either way (about an hour on 6 jobs)
robustness: netlists layout extracted
	tclsh scripts/robustness.tcl

# Cold start with 100 mismatch samples at slow, its peak and every stop recorded (about 20 minutes)
mismatch: netlists layout extracted
	tclsh scripts/mismatch.tcl

clean:
	rm -rf build

# Measurement tests on stand-ins with known answers
.PHONY: test
test:
	@tclsh tests/run.tcl
