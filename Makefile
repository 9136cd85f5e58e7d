# ----------------------------------------------------------------------------
# Makefile  build, simulate and sign off the readout channel
# ----------------------------------------------------------------------------

CELLS   := bias_generator integrator_amplifier feedback_bank bandwidth_filter \
           sample_bank precharge_follower level_shifter
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON  ?= python3

.PHONY: all netlist rtl sim test check signoff crossings clean

all: netlist rtl

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# Several xschem runs that start together need their own undo store.
build/netlist/%.spice: schematic/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer for co-simulation
# ----------------------------------------------------------------------------

# The wrapper goes first, so its timescale sets the simulation's precision.

rtl: build/sequencer.vvp

build/sequencer.vvp: bench/sequencer_clock.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sequencer_clock $^

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

sim: netlist rtl
	@echo "sim: the whole channel at typical, about 3 minutes"
	signoff sim signoff/channel.toml chain --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl
	@echo "signoff: every bench at every corner, about 15 minutes on 8 cores and 90 CPU minutes"
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: netlist rtl test signoff

# Outside CI. It rewrites doc/crossings.rst.
crossings: netlist rtl
	@echo "crossings: block benches at five crossings, about 15 minutes on 4 cores"
	$(PYTHON) scripts/crossings.py --jobs 4

clean:
	rm -rf build
