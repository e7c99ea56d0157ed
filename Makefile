# sram_abb build, benches and checks

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG      := signoff/sram_abb.toml
CORNER      ?= tt
BENCH       ?= top

.PHONY: all rtl stim vgrep check test top sim clean

all: rtl

# sequencer for d_cosim in the top deck
rtl: build/cal_seq.vvp

build/cal_seq.vvp: rtl/cal_seq.sv benches/cal_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s cal_seq_cosim -o $@ \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# generated bench includes
stim:
	tclsh gen/top_stim.tcl

vgrep:
	tclsh gen/vgrep.tcl

# tcltest suite alone
check:
	tclsh tests/all.tcl

# the project's test command: tcltest suite, then the whole sign-off
test: rtl check
	signoff run $(CONFIG)

# the main job: the whole macro at one corner
top: rtl
	signoff sim $(CONFIG) top --corner $(CORNER)

# any bench at any corner, e.g. make sim BENCH=thr CORNER=ss
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
