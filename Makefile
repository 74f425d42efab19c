# thrift-settle: switched-capacitor integrator first stage on IHP SG13G2

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/sc_integrator.toml
PYTHON ?= python3

LEAVES := bias_dist fc_stage ab_output miller_net tgate nonoverlap
OTA_LEAVES := fc_stage ab_output miller_net
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/ota.spice build/netlist/sc_network.spice \
	build/netlist/sc_integrator.spice

# The kit's PCell library writes its preprocessed modules to one fixed name in TMPDIR and deletes
# them after loading, so two KLayout runs at once (parallel make, sign-off fault builds) each get a
# folder of their own.
KLAYOUT = TMPDIR=$(CURDIR)/build/tmp/$(@F) KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

export PDK_ROOT PDK

.DELETE_ON_ERROR:
.PHONY: all netlist layout reduced picture sim test check-benches sweep-cc crossings mismatch model-plots sequence-plot clean

all: netlist layout reduced

netlist: $(NETLISTS) build/bench/bias_dist.spice

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# xschem comments out a leaf's .subckt and .ends lines and closes it with .end
RESTORE := sed -E -e 's/^\*\*(\.subckt|\.ends)/\1/' -e '/^\.end\s*$$/d'

# op amp leaves, then the hand-written level
build/netlist/ota.spice: $(OTA_LEAVES:%=build/netlist/%.spice) spice/ota.spice
	$(RESTORE) $^ > $@

# the switch array and capacitors over the tgate leaf
build/netlist/sc_network.spice: build/netlist/tgate.spice spice/sc_network.spice
	$(RESTORE) $^ > $@

# the macro's LVS schematic: the top level over the cells' netlists
build/netlist/sc_integrator.spice: build/netlist/ota.spice build/netlist/sc_network.spice \
		build/netlist/bias_dist.spice build/netlist/nonoverlap.spice spice/sc_integrator.spice
	$(RESTORE) $^ > $@

# bias_dist with its .subckt lines back, for the benches of signoff/ota.toml,
# where it is not a cell
build/bench/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	$(RESTORE) $< > $@

# drawn cells, one script each
DRAWN := ota sc_network bias_dist nonoverlap

layout: $(DRAWN:%=build/gds/%.gds) build/gds/sc_integrator.gds build/lef/sc_integrator.lef

build/gds/%.gds: layout/%.py
	@mkdir -p build/tmp/$(@F)
	$(KLAYOUT) -r $<

# the macro reads the cells' GDS for their pins
build/gds/sc_integrator.gds: $(DRAWN:%=build/gds/%.gds)

# LEF abstract of the macro, written by Magic from its GDS
build/lef/sc_integrator.lef: build/gds/sc_integrator.gds layout/sc_integrator_lef.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/sc_integrator_lef.tcl > build/lef/sc_integrator.log 2>&1 || \
		{ tail build/lef/sc_integrator.log; exit 1; }
	@test -s $@ || { echo "error: magic wrote no LEF of sc_integrator"; exit 1; }

# Magic's extraction of each drawn cell, with its parallel fingers merged, is what the
# integrator's benches simulate
reduced: $(DRAWN:%=build/reduced/%.spice) build/reduced/sc_integrator.spice

build/reduced/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml layout/merge_parallel.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice $@

# The macro is extracted through its own configuration, because the integrator's names this file
# as the macro's netlist.
build/reduced/sc_integrator.spice: build/gds/sc_integrator.gds build/netlist/sc_integrator.spice \
		signoff/sc_integrator_macro.toml layout/merge_parallel.py
	signoff extract signoff/sc_integrator_macro.toml sc_integrator
	$(PYTHON) layout/merge_parallel.py build/extracted/sc_integrator.spice $@

# committed pictures of the drawn cells
picture: $(DRAWN:%=doc/%_layout.png) doc/sc_integrator_layout.png

doc/%_layout.png: build/gds/%.gds layout/picture.py
	@mkdir -p build/tmp/$(@F)
	CELL=$* $(KLAYOUT) -r layout/picture.py

sim: netlist
	signoff sim $(CONFIG) integrate --corner tt
	signoff sim $(CONFIG) settle_fast --corner tt
	signoff sim $(CONFIG) settle_lp --corner tt

check-benches: netlist layout
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: netlist reduced check-benches

sweep-cc: netlist
	$(PYTHON) benches/sweep_cc.py

JOBS ?= 2

# shortest benches at the three crossing corners of benches/crossings.toml
crossings: BENCHES = settle_fast settle_lp loop openloop integrate
crossings: CORNERS = ss_cold_bcs,ff_cold_wcs,ss_hot_hv
crossings: netlist layout
	$(PYTHON) benches/record.py $@ doc/crossings.csv signoff sim benches/crossings.toml $(BENCHES) \
		--corner $(CORNERS) -j $(JOBS) --out build/crossings

# offset over fixed-seed mismatch samples
mismatch: CORNERS = tt,ss_cold
mismatch: SAMPLES = 300
mismatch: netlist layout
	$(PYTHON) benches/record.py $@ doc/mismatch.csv signoff sim $(CONFIG) offset \
		--corner $(CORNERS) --samples $(SAMPLES) -j $(JOBS) --out build/mismatch

# the datasheet's reset, power-down and wake-up picture, at tt
sequence-plot: netlist layout
	signoff sim benches/sequence.toml sequence --corner tt --out build/sequence
	$(PYTHON) benches/sequence_plot.py build/sequence/spec/sequence/tt/sequence.txt doc/sequence_tt.png

# the model bench at tt, ss_hot and ss_cold, with the datasheet's plots of it
model-plots: netlist layout
	$(PYTHON) benches/model_runs.py

clean:
	rm -rf build spec
