# pulvid build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: all xschem core seq layout picture test unit signoff rules clean
all: xschem core seq layout

# netlist each leaf schematic
# xschem exits 1 with no netlist when HOME has no .xschem, so it gets a HOME of its own.
xschem: $(CELLS:%=build/xschem/%.spice)
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# check the committed core netlist against its writer
core: build/core/pulvid_core.spice
build/core/pulvid_core.spice: spice/gen_pulvid_core.py spice/pulvid_core.spice
	@mkdir -p build/core
	$(PYTHON) spice/gen_pulvid_core.py $@
	@cmp -s $@ spice/pulvid_core.spice || { echo "spice/pulvid_core.spice differs from its writer's output"; exit 1; }

# draw the core in Magic, add EXTBlock over its resistors and picture it
# Magic waits at its prompt after a failed script, so it reads no terminal and the GDS must be new.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/pulvid_core.gds
build/layout/pulvid_core.gds: layout/pulvid_core.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f build/layout/pulvid_core_magic.gds build/layout/pulvid_core_units.txt $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pulvid_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/pulvid_core_magic.gds || { tail -20 build/layout/magic.log; echo "magic wrote no GDS"; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE layout/extblock.py build/layout/pulvid_core_magic.gds $@

# picture of the core for the documents
picture: build/layout/pulvid_core.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/pulvid_core.gds -rd png=doc/pulvid_core.png

# synthesise the sequencer onto kit cells and check its SPICE port order
seq: build/seq/pulvid_seq.spice
build/seq/pulvid_seq.spice: STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
build/seq/pulvid_seq.spice: rtl/pulvid_seq.sv scripts/synth_seq.tcl scripts/synth_seq.py
	@mkdir -p build/seq
	$(PYTHON) scripts/synth_seq.py boxes $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL)/verilog/sg13g2_stdcell.v build/seq/sg13g2_boxes.v
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl
	$(PYTHON) scripts/synth_seq.py check build/seq/pulvid_seq.spice.new build/seq/pulvid_seq.v \
	  $(STDCELL)/spice/sg13g2_stdcell.spice 40
	mv build/seq/pulvid_seq.spice.new $@

# measurement tests, then the whole sign-off of every configuration
test: all unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# measure LU.b and the wide-line spacing of a drawn layout
rules:
	@test -n "$(GDS)" -a -n "$(CELL)" || { echo "usage: make rules GDS=layout.gds CELL=topcell"; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE scripts/rule_check.py $(GDS) $(CELL)

clean:
	rm -rf build
