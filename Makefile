# thrift-settle: switched-capacitor integrator first stage on IHP SG13G2

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/sc_integrator.toml
PYTHON ?= python3

CELLS := bias_dist fc_stage ab_output miller_net tgate nonoverlap
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK_ROOT PDK

.PHONY: all netlist sim test check-benches sweep-cc crossings mismatch clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

sim: netlist
	signoff sim $(CONFIG) integrate --corner tt
	signoff sim $(CONFIG) settle_fast --corner tt
	signoff sim $(CONFIG) settle_lp --corner tt

check-benches: netlist
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: netlist check-benches

sweep-cc: netlist
	$(PYTHON) benches/sweep_cc.py

crossings: netlist
	$(PYTHON) benches/crossings.py

mismatch: netlist
	$(PYTHON) benches/mismatch.py

clean:
	rm -rf build spec
