# ----------------------------------------------------------------------------
# Makefile  build, simulate and sign off the readout channel
# ----------------------------------------------------------------------------

CELLS   := bias_generator integrator_amplifier feedback_bank bandwidth_filter \
           sample_bank precharge_follower level_shifter
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON  ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlist rtl layout plot sim test check signoff crossings replay-check datasheet-plots records clean

all: netlist rtl layout

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# Several xschem runs that start together need their own undo store.
build/netlist/%.spice: schematic/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# An xschem netlist with its top cell's .subckt lines restored and its .end dropped
RESTORE := sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d'

# The drawn core's schematic view holds its leaves, so that LVS sees one file.
# The follower keeps its estimated wire loads for the benches that simulate it alone, and they
# are dropped here, since the extracted layout holds the real ones.
netlist: build/netlist/readout_core_full.spice

build/netlist/readout_core_full.spice: netlist/readout_core.spice build/netlist/sample_bank.spice \
                                       build/netlist/precharge_follower.spice
	@mkdir -p $(@D)
	{ echo "* readout_core with its leaf cells, written by make from the files below"; \
	  for file in $^; do echo "* $$file"; $(RESTORE) -e '/ cparasitic /d' $$file; done; } > $@

# The drawn core's benches feed it as the channel does, from the bias generator and through
# level shifters. These are bench parts there, since the core's configuration lists only drawn
# cells, so the decks include their schematics.
netlist: build/netlist/core_bench_parts.spice

build/netlist/core_bench_parts.spice: build/netlist/bias_generator.spice build/netlist/level_shifter.spice
	@mkdir -p $(@D)
	{ echo "* bench parts of the drawn core's benches, written by make from the files below"; \
	  for file in $^; do echo "* $$file"; $(RESTORE) $$file; done; } > $@

# ----------------------------------------------------------------------------
# Layout of the readout core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/readout_core.gds

build/layout/readout_core.gds: layout/readout_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	@echo "magic draws readout_core from layout/readout_core.tcl (a few seconds)"
	@# Magic would load cells left from an earlier run instead of drawing them anew
	rm -f $(@D)/*.mag $(@D)/*.ext $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/readout_core.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/magic.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

plot: doc/readout_core.png

doc/readout_core.png: build/layout/readout_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ----------------------------------------------------------------------------
# Sequencer records and co-simulation
# ----------------------------------------------------------------------------

# Every channel bench replays a record of the sequencer's outputs, which its schedule draws from
# rtl/sequencer.sv in Icarus. Only chain_cosim, outside CI, runs the sequencer inside ngspice.
SCHEDULES := testgain startup ripple coupling
PERIODIC  := chain linearity power
RECORDS   := $(SCHEDULES:%=build/%_record.inc) $(PERIODIC:%=build/%_record.inc)

# Frames and the tail after the last IRST rise of each periodic record. Chain acquires on A and
# B and reads B in its third frame, linearity runs ten frames and reads the last, and power
# averages over the A frame up to the next IRST rise.
FRAMES_chain     := 3
TAIL_chain       := 2000
FRAMES_linearity := 11
TAIL_linearity   := 1600
FRAMES_power     := 2
TAIL_power       := 100

rtl: build/sequencer.vvp build/netlist/channel_driven.spice $(RECORDS)

# The wrapper goes first, so its timescale sets the simulation's precision.
build/sequencer.vvp: bench/sequencer_clock.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sequencer_clock $^

$(PERIODIC:%=build/%_record.inc): build/%_record.inc: bench/periodic_schedule.sv \
                                                     bench/sequencer_record.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o build/$*_record.vvp -s periodic_schedule \
	    -P periodic_schedule.FRAMES=$(FRAMES_$*) -P periodic_schedule.TAIL=$(TAIL_$*) $^
	vvp -n build/$*_record.vvp +schedule=$<,FRAMES=$(FRAMES_$*),TAIL=$(TAIL_$*) +out=$@.part
	@test -s $@.part || { echo "periodic_schedule wrote no record for $*" >&2; exit 1; }
	mv $@.part $@

build/%_record.inc: bench/%_schedule.sv bench/sequencer_record.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o build/$*_record.vvp -s $*_schedule $^
	vvp -n build/$*_record.vvp +schedule=$< +out=$@.part
	@test -s $@.part || { echo "$*_schedule wrote no record" >&2; exit 1; }
	mv $@.part $@

build/netlist/channel_driven.spice: netlist/channel.spice bench/channel_driven.py
	$(PYTHON) bench/channel_driven.py $< $@

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

sim: netlist rtl layout
	@echo "sim: the whole channel at typical, about one CPU minute"
	signoff sim signoff/channel.toml chain --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl layout
	@echo "signoff: every bench at every corner, about 19 minutes on 8 cores and 110 to 120 CPU minutes"
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: netlist rtl test signoff

# Outside CI. It rewrites doc/crossings.rst.
crossings: netlist rtl layout
	@echo "crossings: block benches at five crossings, about 15 minutes on 4 cores"
	$(PYTHON) scripts/crossings.py --jobs 4

# Outside CI. The two benches print the same figures, whose difference shows how closely the
# replayed sequencer record stands in for the co-simulation.
replay-check: netlist rtl layout
	@echo "replay-check: chain replayed and co-simulated at typical, about 5 CPU minutes and 4 minutes on 2 cores"
	signoff sim bench/replay_check.toml chain chain_cosim --corner typical -j 2

# Outside CI. It rewrites the datasheet's plots in doc/, and their tables in build/datasheet/.
datasheet-plots: netlist rtl layout plot
	@echo "datasheet-plots: noise (40 runs), timing (60 runs), settle and linearity at one corner each, about 12 CPU minutes and 8 to 13 minutes on 2 cores"
	$(PYTHON) -m scripts.plot_noise --jobs 2
	$(PYTHON) -m scripts.plot_timing --jobs 2
	$(PYTHON) -m scripts.plot_slot
	$(PYTHON) -m scripts.plot_linearity

# Outside CI. It rewrites doc/records.rst and its two plots.
records: netlist rtl layout
	@echo "records: the model's block decks at 20 mismatch samples, then 2,000-frame noise and linearity records, about 7 minutes on 2 cores"
	$(PYTHON) -m scripts.records --jobs 2

clean:
	rm -rf build
