# ORASIS build and verification

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
HOME ?= $(CURDIR)/build/home

LEAVES := ibias vref supply_mux ldo uvlo ovp ctrl
NETLISTS := $(LEAVES:%=build/%.spice)

.PHONY: all netlists coldstart signoff robustness clean
all: netlists

netlists: $(NETLISTS)

# Netlist one xschem leaf into build/
build/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build "$(HOME)/.xschem"
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile cells/xschemrc -o build $< >build/$*.xschem.log 2>&1 || { cat build/$*.xschem.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Cold start of the whole regulator at the typical corner
coldstart: netlists
	signoff sim signoff/orasis.toml coldstart --corner tt

# Whole sign-off run (minutes)
signoff: netlists
	signoff run signoff/orasis.toml

# Transient figures rerun with half the step limit and a wider save list (minutes)
robustness: netlists
	tclsh scripts/robustness.tcl

clean:
	rm -rf build

# Measurement tests on stand-ins with known answers
.PHONY: test
test:
	@tclsh tests/run.tcl
