PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := refbuf pfd cp lf vco_core cml_buf prescaler counters bias peakdet
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/armswing.toml
export PYTHONPATH := $(CURDIR)/model

.PHONY: all netlists test lock null-run plots results blocks isf-direct trim spread logic crossings layout pex layout-plot clean

all: netlists pex

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt commented out, so it is restored here for
# the hand-written levels that include the leaf cells
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice

# python packages, once for each change of requirements.txt
build/requirements.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: netlists build/requirements.stamp
	$(PYTHON) -m pytest -q tests

lock: netlists pex build/requirements.stamp
	signoff sim $(CONFIG) loop --corner tt

null-run: netlists pex
	ARMSWING_NULL=1 signoff sim $(CONFIG) loop --corner tt

plots: netlists
	$(PYTHON) -m armswing.plots

# the block set of each corner, outside CI; make -j5 blocks runs the corners side by side, one ngspice thread each.
# The part runs print no figures, so signoff sim exits 1 on them and make goes on
BLOCK_CORNERS := tt ss_hot ff_cold ss_cold ff_hot
TRIM_SETS ?= $(BLOCK_CORNERS:%=data/blocks_%.json)

blocks: $(BLOCK_CORNERS:%=blocks-%)

blocks-%: netlists pex
	rm -f build/blocks_coupled_$*.json build/blocks_direct_$*.json build/blocks_start_$*.json build/blocks_$*.json
	-for part in coupled direct start; do ARMSWING_BLOCKS=build/blocks_$*.json ARMSWING_BLOCKS_PART=$$part signoff sim $(CONFIG) model --corner $* --out build/blocks/$*_$$part; done
	-ARMSWING_BLOCKS=build/blocks_$*.json signoff sim $(CONFIG) model --corner $* --out build/blocks/$*
	$(PYTHON) -c "from armswing import blocks; blocks.load('build/blocks_$*.json')"
	cp build/blocks_$*.json data/blocks_$*.json

# the isf bench with direct mode as well, outside CI, one corner after another. Every corner runs even when one
# fails, and the target fails after them
isf-direct: netlists pex build/requirements.stamp
	status=0; for corner in $(BLOCK_CORNERS); do ARMSWING_ISF_DIRECT=1 signoff sim $(CONFIG) isf --corner $$corner --out build/isf_direct/$$corner || status=1; done; exit $$status

# one table for every corner, from the block sets in TRIM_SETS
trim:
	$(PYTHON) -m armswing.trim $(TRIM_SETS)

# the core's spread, local Kvco across each selection window and coupled-to-direct step, as tables for its note
spread:
	$(PYTHON) -m armswing.spread $(TRIM_SETS)

logic:
	signoff sim $(CONFIG) logic --corner tt

crossings: netlists pex
	$(PYTHON) -m armswing.crossings

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn vco_core: build/layout/vco_core.mag and .gds, with its device cells beside them
layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl
	$(MAGIC) layout/vco_core.tcl

# the project's own extraction of the core, with parallel fingers and series resistor segments merged, which the benches simulate
pex: build/pex/vco_core.spice

build/pex/vco_core.spice: build/layout/vco_core.gds layout/extract.tcl layout/merge.py
	$(MAGIC) layout/extract.tcl
	$(PYTHON) layout/merge.py build/pex/vco_flat.spice $@ --name vco_core

# klayout's python module comes with $(PYTHON_EXE)
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/vco_core.gds doc/plots/layout.png

results:
	$(PYTHON) -m armswing.results build/signoff/armswing/report.json

clean:
	rm -rf build
