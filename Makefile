# Espira channel: netlists, simulations, sign-off and tests.
#   make netlist                     xschem netlists of the leaf cells into build/netlist/
#   make layout                      the drawn blocks (Magic, layout/*.tcl) into build/layout/
#   make extracted                   the extracted blocks that the channel's benches simulate
#   make layout-png                  doc/CELL_layout.png of each drawn block (KLayout)
#   make tt                          every bench once at the typical corner, one signoff sim on JOBS cores
#   make sim BENCH=gain CORNER=tt    one bench at one corner (signoff sim)
#   make signoff                     every bench at every corner, and the drawn core (signoff run)
#   make crossings                   each block's shortest bench at the 81 crossings (outside CI)
#   make test                        the Python tests (pytest)
#   make ci                          tests, netlists, sign-off and the pending list (.ci/run)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := c4_core bias_ref dac_i1 dac_i4 out_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH ?= gain
# Benches side by side in make tt: every core; a search bench runs two ngspice processes of its own.
JOBS ?= $(shell nproc)
CORNER ?= tt
PYTHON ?= python3

export PDK_ROOT
# The kit's xschemrc reads PDK; this machine's default names another kit.
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: netlist layout extracted layout-png tt sim signoff crossings test ci clean

netlist: $(NETLISTS)

# xschem writes each leaf cell (and the cells it instantiates) as one subcircuit file. It needs a
# ~/.xschem folder, and 'set undo_type memory' when several run at once (the tool notes).
build/netlist/%.spice: design/%.sch $(wildcard design/*.sch design/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/design' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@ && grep -qi '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ \
	  || { echo "xschem wrote no complete subcircuit $* into $@"; rm -f $@; exit 1; }

# Drawn blocks: Magic runs layout/CELL.tcl, which writes build/layout/CELL.mag and the .mag of each
# generated device (output, never committed).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

LAYOUTS := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/draw.tcl design/%.sch
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# dac_i4 is drawn by the body of dac_i1's script
build/layout/dac_i4.mag: layout/dac_i1.tcl

# The channel's benches simulate these blocks as Magic extracts them (signoff extract, with the
# schematic's net names) with their parallel fingers joined into the schematic's devices and the
# dummies dropped (espira/reduce.py): the same circuit with a third of the devices. c4_core is
# simulated as signoff extracts it.
REDUCED := bias_ref dac_i1 dac_i4 out_buffer

extracted: $(REDUCED:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.mag build/netlist/%.spice espira/reduce.py
	@mkdir -p build/extracted/magic
	signoff extract signoff/$*.toml $* --to build/extracted/magic
	$(PYTHON) -m espira.reduce build/extracted/magic/$*.spice build/netlist/$*.spice > $@.tmp
	mv $@.tmp $@

# Pictures of the drawn blocks (KLayout's Python module renders the GDS that Magic writes from each).
layout-png: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/plot_layout.py $$cell doc/$${cell}_layout.png || exit 1; done

sim: netlist layout extracted
	signoff sim signoff/espira.toml $(BENCH) --corner $(CORNER)

# The benches, as signoff/espira.toml lists them.
BENCHES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/espira.toml', 'rb'))['bench']))")

tt: netlist layout extracted
	signoff sim signoff/espira.toml $(BENCHES) --corner tt -j $(JOBS)

# The channel's configuration first, then each drawn block's own (kind analog).
CONFIGS := signoff/espira.toml $(filter-out signoff/espira.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist layout extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Process against passives, temperature and supply (crossings/crossings.toml), kept out of CI for its
# length. Each command bench runs one ngspice process, and signoff CROSSINGS_JOBS runs at once (4 by
# default, since the machine is often shared).
CROSSINGS_JOBS ?= 4
crossings: netlist layout extracted
	ESPIRA_JOBS=1 signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The README's test command: the tests, then the whole sign-off, then the pending list.
ci: test netlist layout extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

clean:
	rm -rf build
