# sram_abb build, benches and checks

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG      := signoff/sram_abb.toml
MONITOR     := signoff/lmon_core.toml
ARRAY       := signoff/array.toml
DRIVER_CONFIG := signoff/bbdrv.toml
CORNER      ?= tt
BENCH       ?= top
PIECES      := replica mirror intcap cmp lmon_core

.PHONY: all rtl layouts layout array-layout driver-layout png plots startup-plot stim vgrep check test top sim crossings clean wake-access

all: rtl layouts

# every drawn block
layouts: layout array-layout driver-layout

# sequencer for d_cosim in the top deck
rtl: build/cal_seq.vvp

build/cal_seq.vvp: rtl/cal_seq.sv benches/cal_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s cal_seq_cosim -o $@ \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# drawn monitor: one GDS a piece and the whole block, from the Magic scripts
layout: $(PIECES:%=build/layout/%.gds)

$(PIECES:%=build/layout/%.gds) &: $(addprefix layout/,draw.tcl replica.tcl mirror.tcl intcap.tcl cmp.tcl lmon_core.tcl)
	mkdir -p build/layout
	rm -f $(PIECES:%=build/layout/%.gds)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lmon_core.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	for piece in $(PIECES); do test -s build/layout/$$piece.gds || { cat build/layout/magic.log; exit 1; }; done

# drawn body-bias driver: the OTA, the tap ladder and the driver with its straps
DRIVER := bb_ota bb_ladder bbdrv

driver-layout: $(DRIVER:%=build/layout/%.gds)

$(DRIVER:%=build/layout/%.gds) &: layout/draw.tcl layout/bb_ota.tcl layout/bb_ladder.tcl layout/bbdrv.tcl
	mkdir -p build/layout
	rm -f $(DRIVER:%=build/layout/%.gds)
	for cell in $(DRIVER); do \
	    ( cd build/layout && DRIVER_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) \
	        $(CURDIR)/layout/bbdrv.tcl < /dev/null > $$cell.log 2>&1 ) || { cat build/layout/$$cell.log; exit 1; }; \
	    test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; exit 1; }; \
	done

# Drawn array: the bitcell, the core, the row decoder, one column of the periphery, the access
# control and the column block, drawn and joined in one Magic run. The p-well's resistance and
# junction stay in cells/pwell.spice beside it.
ARRAY_PIECES  := bitcell core rowdec column ctrl columns array
ARRAY_SCRIPTS := $(addprefix layout/,draw.tcl array_plan.tcl bitcell.tcl core.tcl rowdec.tcl \
                   periph.tcl column.tcl ctrl.tcl columns.tcl array.tcl)

array-layout: $(ARRAY_PIECES:%=build/layout/%.gds)

$(ARRAY_PIECES:%=build/layout/%.gds) &: $(ARRAY_SCRIPTS)
	mkdir -p build/layout
	rm -f $(ARRAY_PIECES:%=build/layout/%.gds)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/array.tcl \
	    < /dev/null > array.log 2>&1 || { cat array.log; exit 1; }
	for piece in $(ARRAY_PIECES); do test -s build/layout/$$piece.gds || { cat build/layout/array.log; exit 1; }; done

# pictures of the drawn blocks for the docs
png: layout array-layout driver-layout
	for block in lmon_core array bbdrv; do \
	    klayout -zz -r gen/layout_png.py -rd gds=build/layout/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

# Datasheet plots: a wake at tt, the trip currents against temperature at tt, ss and ff,
# and the bin map of the Monte Carlo sweep (make sweep first). matplotlib goes in a venv.
PLOTENV := build/plotenv
THR_TEMPS := -40,27,85

$(PLOTENV)/bin/python:
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install --quiet matplotlib

plots: rtl layout png $(PLOTENV)/bin/python
	test -s build/sweep/dies.csv || { echo "plots: no build/sweep/dies.csv, run make sweep first"; exit 1; }
	rm -rf build/plots
	mkdir -p build/plots
	signoff sim $(CONFIG) top --corner tt --at temp=27 --at vdd=1.8 --samples 0 > build/plots/top.log
	cp build/signoff/sram_abb.sim.top/spec/top/*/wake.txt build/plots/wake_tt.txt
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) thr --corner $$corner --at temp=$(THR_TEMPS) --samples 0 > build/plots/thr_$$corner.log || exit 1; \
	    for run in build/signoff/sram_abb.sim.thr/spec/thr/*; do \
	        cp $$run/run.log build/plots/thr_$${corner}_$$(basename $$run).log; \
	    done; \
	done
	$(PLOTENV)/bin/python gen/plots.py build/plots build/sweep/dies.csv doc

# Start-up plot: the bias loop from the supply ramp to the first wake at 40 us, tt and ss, from
# the runs of the startup rows (the wakes at 1 us run too)
startup-plot: rtl layouts $(PLOTENV)/bin/python
	rm -rf build/startup-plot
	signoff sim $(CONFIG) startup --out build/startup-plot --corner tt,ss --samples 0
	$(PLOTENV)/bin/python gen/plots.py startup build/startup-plot/spec/startup doc

# generated bench includes
stim:
	tclsh gen/top_stim.tcl

vgrep:
	tclsh gen/vgrep.tcl

# tcltest suite alone
check:
	tclsh tests/all.tcl

# The project's test command: the tcltest suite, then every sign-off configuration, whole. The
# drawn blocks' own configurations run beside the macro's on a core each, and their output
# follows the macro's. Any configuration that fails fails the target.
BLOCK_CONFIGS := $(MONITOR) $(ARRAY) $(DRIVER_CONFIG)
MACRO_CORES   ?= 7

test: rtl layouts check
	mkdir -p build/test
	status=0; jobs=""; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 1 > build/test/$$(basename $$config .toml).log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	signoff run $(CONFIG) -j $(MACRO_CORES) || status=1; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	    echo "== signoff run $$config"; cat build/test/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# the main job: one whole-macro run at tt, 27 C, 1.8 V
top: rtl layouts
	signoff sim $(CONFIG) top --corner tt --at temp=27 --at vdd=1.8 --samples 0

# any bench at any corner and its temperature and supply ends, e.g. make sim BENCH=thr CORNER=ss
sim: rtl layouts
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# Crossings of the ranges that the corners leave out, one run each, outside CI; the logs go to
# build/crossings and the results to doc/crossings.md. Benches run side by side, corners in turn.
CROSSINGS := ss_cold_low ff_hot_low ss_rc_low ff_rc_high
crossings: rtl layouts
	mkdir -p build/crossings
	for bench in cmp ota_dc thr bbd_ac snm array_rw; do \
	    corners="$(CROSSINGS)"; \
	    case $$bench in snm|array_rw) corners="$$corners sf_cold_low fs_hot_low";; esac; \
	    ( for corner in $$corners; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	            > build/crossings/$${bench}_$$corner.log 2>&1; \
	        cp build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log \
	            build/crossings/$${bench}_$$corner.run.log; \
	      done ) & \
	done; wait

# Wake trials of array_rw at one corner, outside CI: rdy falls in 0.1 ns steps across a write
# pulse, several trials a run; results in doc/wake_access.md, e.g. make wake-access CORNER=ss
WAKE_OUT  ?= build/wake_access
WAKE_JOBS ?= 3
wake-access: array-layout
	tclsh gen/wake_access.tcl $(CORNER) $(WAKE_OUT) $(WAKE_JOBS)

clean:
	rm -rf build

# Monte Carlo sweep of 10,000 dies through the model, outside CI: fits at tt and its ends, die
# spread from ss and ff, mismatch decks; results in build/sweep/dies.csv and doc/sweep.md
.PHONY: sweep
sweep: rtl layouts
	tclsh model/sweep.tcl
