# dautile: `make` builds every signed-off cell and runs the sign-off;
# `make test` runs the project's own tests and the same whole sign-off run.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON  ?= python3
SIGNOFF ?= signoff
# twice the cores: signoff gives each [[fault]] the run's jobs divided by
# the number of faults, so at the core count each clock fault would run its
# fifteen clock runs one after another while most cores idle
SIGNOFF_JOBS ?= $(shell echo $$((2 * $$(nproc))))

# cells in signoff/readout.toml's [library]
CELLS  := detector pair_in tail rptat ctime input_stage pcore ncore su_p su_n su_long npn1 qarray bias osc_p2 osc_n2 osc_pu osc_nu osc_pl osc_nl rth oscillator clk_p2 clk_pu clk_nu clkgen pre_n1 pre_n2 pre_p1 pre_p2 pre_p3 pre_p4 pre_cap preamp chopper
LEAVES := $(wildcard layout/leaf/*.mag)

# the sizing and the netlisters: an entry point, a common part and one file a
# block (explicit, so that a file left out of a commit fails the build)
SIZING_SRC  := sizing/sizing.tcl sizing/common.tcl sizing/pair.tcl sizing/passives.tcl sizing/bias.tcl sizing/oscillator.tcl sizing/clock.tcl sizing/chopper.tcl sizing/preamp.tcl
NETLIST_SRC := schematic/netlist.tcl schematic/pair.tcl schematic/passives.tcl schematic/bias_parts.tcl schematic/bias.tcl schematic/osc_devices.tcl schematic/oscillator.tcl schematic/clock_devices.tcl schematic/clock.tcl schematic/chopper.tcl schematic/preamp_devices.tcl schematic/preamp.tcl schematic/readout.tcl

# the tiling procedures: the file the cells source and its parts
TILE_SRC := layout/tile.tcl layout/tile/shapes.tcl layout/tile/views.tcl layout/tile/wiring.tcl layout/tile/rings.tcl layout/tile/fets.tcl layout/tile/arrays.tcl layout/tile/routing.tcl

# listed with its schematic alone until its layout exists (layout = "")
SCHEMATIC_CELLS := readout

# readout's wiring under another name, for the benches on the extracted blocks
BENCH_NETS := readout_blocks

GDS   := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice) $(SCHEMATIC_CELLS:%=build/spice/%.spice) $(BENCH_NETS:%=build/spice/%.spice)

.PHONY: all cells check-layout signoff test pytest clean
.DELETE_ON_ERROR:

all: signoff

cells: $(GDS) $(SPICE)

build/params.tcl build/sizing.txt &: $(SIZING_SRC)
	tclsh sizing/sizing.tcl build

build/spice/%.spice: $(NETLIST_SRC) build/params.tcl
	tclsh schematic/netlist.tcl build $*

# Magic builds build/mag/CELL.mag (and its own CELL__*.mag) and writes its
# GDS, to which layout/markers.py adds what Magic leaves out of an rhigh, an
# rppd and an npn13G2 (F6);
# stale cells are removed first, since tile::new_cell refuses to tile over one.
build/gds/%.gds: layout/cells/%.tcl $(TILE_SRC) layout/build.tcl layout/gds.tcl layout/markers.py build/params.tcl $(LEAVES)
	mkdir -p build/mag build/gds
	rm -f build/mag/$*.mag build/mag/$*__*.mag build/mag/$*.magic.gds $@
	(cd build/mag && CELL=$* $(MAGIC) ../../layout/build.tcl </dev/null >$*.log 2>&1 \
	  && CELL=$* GDS_OUT=$*.magic.gds $(MAGIC) ../../layout/gds.tcl </dev/null >>$*.log 2>&1) \
	  || { tail -n 30 build/mag/$*.log; exit 1; }
	$(PYTHON) layout/markers.py build/mag/$*.magic.gds $@

# a cell that places other cells reads their build/mag views
build/gds/input_stage.gds: build/gds/pair_in.gds build/gds/tail.gds
build/gds/qarray.gds: build/gds/npn1.gds
build/gds/bias.gds: $(foreach c,su_long su_p pcore ncore su_n npn1 rptat qarray,build/gds/$(c).gds)
build/gds/oscillator.gds: $(foreach c,osc_p2 osc_n2 osc_pu osc_nu osc_pl osc_nl rth ctime,build/gds/$(c).gds)
build/gds/clkgen.gds: $(foreach c,clk_p2 clk_pu clk_nu osc_pl osc_nl,build/gds/$(c).gds)
# the clock generator's rows read their devices from the tables the
# netlister reads, and their ports from the netlister
build/gds/clk_p2.gds build/gds/clk_pu.gds build/gds/clk_nu.gds: $(NETLIST_SRC)
# the oscillator and its unit rows read their devices and ports from the
# tables and procs the netlister reads
build/gds/osc_pu.gds build/gds/osc_nu.gds build/gds/oscillator.gds: $(NETLIST_SRC)
# the preamplifier's rows read their devices from the tables the netlister
# reads, and their ports from the netlister; its top reads its ports and
# its rows' nets from the netlister
PRE_ROWS := pre_n1 pre_n2 pre_p1 pre_p2 pre_p3 pre_p4 pre_cap
$(PRE_ROWS:%=build/gds/%.gds) build/gds/preamp.gds: $(NETLIST_SRC)
build/gds/preamp.gds: $(PRE_ROWS:%=build/gds/%.gds)
# the input chopper's row reads its switches from the table the netlister
# reads, and its ports from the netlister
build/gds/chopper.gds: $(NETLIST_SRC)
# the bias top places the sub-cells of the table the netlister reads
build/gds/bias.gds: schematic/bias_parts.tcl

signoff: cells
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/readout.toml

# the project's own layout rule check: owned guard rings, dummies, the
# detector as one device (layout/rules.py)
check-layout: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# some tests read the built cells, so the cells come first
pytest: cells
	$(PYTHON) -m pytest -q tests

test: check-layout pytest
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/readout.toml

clean:
	rm -rf build
