# ----------------------------------------------------------------------------
# Makefile  build, simulate and sign off the readout channel
# ----------------------------------------------------------------------------

CELLS   := bias_generator integrator_amplifier feedback_bank bandwidth_filter \
           sample_bank precharge_follower level_shifter
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON  ?= python3

.PHONY: all netlist rtl sim test check signoff clean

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

rtl: build/sequencer.vvp build/ripple_controls.inc build/netlist/channel_driven.spice

build/sequencer.vvp: bench/sequencer_clock.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sequencer_clock $^

# The ripple bench replays the sequencer's outputs into a channel without the co-simulation.
build/ripple_controls.inc: bench/ripple_controls.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o build/ripple_controls.vvp -s ripple_controls $^
	vvp -n build/ripple_controls.vvp +out=$@
	@test -s $@ || { echo "ripple_controls wrote no record" >&2; exit 1; }

build/netlist/channel_driven.spice: netlist/channel.spice bench/channel_driven.py
	$(PYTHON) bench/channel_driven.py $< $@

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

sim: netlist rtl
	signoff sim signoff/channel.toml chain --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: netlist rtl test signoff

clean:
	rm -rf build
