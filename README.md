# ilmcolumnreadout

ilmcolumnreadout is one channel of a charge readout IP for X-ray flat-panel detectors, on IHP
SG13G2. It integrates the charge of an amorphous-silicon pixel column with a 30 pF data line, takes
pipelined correlated double samples on two sample sets (A and B) and reads them out by bus
precharge onto a bus shared by 16 channels. The analog blocks use sg13_hv MOS on a 3.0 to 3.6 V
supply, and the sequencer is sg13_lv logic at 1.2 V, over 0 to 85 C.

During a readout slot a precharge follower, shared by the A and B sets, drives each bus line to
the selected sample capacitor's voltage. The follower is then cut off and the capacitor itself is
connected to the line, so nothing of the previous channel's level remains on the bus.

```
              VREF  VTEST                       VPRE         AVDD   DVDD   VSS
   IN           |     |                           |
 30 pF -->[charge_integrator]-->[bandwidth_filter]-->[readout_core]--> BUSN, BUSP
  line     amplifier, Cf bank    rppd, 4 settings,    sample_bank A/B (before, after)
           133 fF to 2 pF,       reset bypass         precharge_follower x2
           reset, test cap                            bus switches
                 ^                                        ^
           [bias_generator] -- IB_INT, IB_CAS, IB_FOLN, IB_FOLP
           [sequencer] (SystemVerilog, 1.2 V) --> kit buffers --> 21 x [level_shifter]
```

The datasheet, `doc/datasheet.rst`, gives the pins, the frame and slot timing with the
before-sample wait of every setting, power-up, the two-point test-mode calibration, the
electrical table and the noise against input capacitance and feedback code.

## Results

The table below was made by `scripts/results_table.py` from the limits files, the project's own
rows (`signoff/own/`) and the `spec/values.csv` files of `make check` in a clean clone of commit
23770a7 (`.ci/run`, 8 cores). It gives each row's worst figure over the corners typical (tt,
3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 85 C), the corner where it
falls and its margin to the nearest limit. Every channel bench simulates the extracted
readout_core with the other blocks from their schematics, which signoff labels "schematic". The
sequencer's rows come from command benches that no analog corner bears on (Icarus, and the
flow's own slow and fast corners), which signoff files under typical and labels "configured".
The rows after the sequencer's are the project's own, which hold the plan's block figures, the
couplings between the sample sets and the model's parts against transistor figures. The last
two rows are the drawn core alone (`signoff/core.toml`). In the ripple row, the words that name
the ripple bench's four frames are not in the limits file's text and were added to the script's
output, since the row's figures hold for those four placements of the frame against the square
only (datasheet, section 5).

| Row | Limit | Worst | Unit | Where | Margin | Netlist |
|---|---|---|---|---|---|---|
| Charge-gain nonlinearity, 0 to 3 pC at the 2 pF setting, extracted core | at most 0.2 | 0.033349 | % FS | fast_hot | 0.1667 | schematic |
| Read value after a previous channel at 1.5 V minus after one at 0 V | at least -1, at most 1 | 0.0254 | mV | fast_hot | 0.9746 | schematic |
| Bus within 1 mV of its final value after a 1.5 V step | at most 250 | 194.94 | ns | slow_cold | 55.06 | schematic |
| Input noise at 133 fF, slowest filter, 20 us CDS interval (.noise estimate with CDS weighting) | at most 700 | 599.98 | e rms | typical | 100 | schematic |
| Power per channel, both supplies | at most 3.6 | 3.1224 | mW | typical | 0.4776 | schematic |
| CDS output shift under a 20 mV, 10 MHz square ripple on each supply in turn, at the ripple bench's four frames | at least -2, at most 2 | 1.0885 | mV | fast_hot | 0.9115 | schematic |
| Test-mode gain against 1.5 pF over Cf, every Cf setting, before calibration | at least -3, at most 3 | -0.79876 | % | slow_cold | 2.201 | schematic |
| A-to-B pedestal difference over the fixed-seed mismatch run, before calibration | at least -3, at most 3 | -0.2252 | mV | typical sample 14 | 2.775 | schematic |
| Whole channel, CDS output for 1 pC at 2 pF, both pipeline sets | at least 0.485, at most 0.515 | 0.49864 | V | typical | 0.01364 | schematic |
| Whole channel, CDS output for 1 pC at 2 pF, both pipeline sets, every corner | at least 0.42, at most 0.58 | 0.5537 | V | fast_hot | 0.0263 | schematic |
| Integrator loop phase margin, every Cf setting and in reset | at least 60 | 73.735 | deg | fast_hot | 13.74 | schematic |
| Precharge follower phase margin, with and without the bus | at least 60 | 74.857 | deg | fast_hot | 14.86 | schematic |
| Bias current within 2 % of its final value after the supply ramp ends | at most 5 | 0.15969 | us | slow_cold | 4.84 | schematic |
| Model against transistors, CDS output for 1 pC at 2 pF | at least -1, at most 1 | 0.16888 | % | fast_hot | 0.8311 | schematic |
| Self-checking sequencer bench against its model | at most 0 | 0 | failures | typical | 0 | configured |
| Sequencer outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | typical | 0 | configured |
| Sequencer setup slack at the slow and fast corners with a 5 % derate | at least 0 | 6.713 | ns | typical | 6.713 | configured |
| Sequencer hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.102 | ns | typical | 0.102 | configured |
| Sequencer routed by the kit's stock OpenROAD flow | at most 0 | 0 | violations | typical | 0 | configured |
| CDS of a zero-charge frame at 133 fF acquired while the other set reads full scale, minus while it reads zero | at least -0.12, at most 0.12 | 0.0067028 | mV | fast_hot | 0.1133 | schematic |
| Integrator amplifier open-loop gain at outputs from 0.75 to 2.52 V | at least 90 | 92.5 | dB | slow_cold | 2.5 | schematic |
| Precharge follower slew on the bus, rising and falling | at least 15 | 16.438 | V/us | slow_cold | 1.438 | schematic |
| Precharge follower input capacitance change from 0.75 to 2.52 V | at most 15 | 9.3804 | fF | fast_hot | 5.62 | schematic |
| Read of a zero frame after a full-scale frame minus after a zero frame | at least -0.1, at most 0.1 | 0.0017476 | mV | fast_hot | 0.09825 | schematic |
| Mean VTEST current with AVDD up and DVDD absent | at most 1 | 0.021562 | nA | slow_cold | 0.9784 | schematic |
| Mean current into both bus lines with AVDD up and DVDD absent | at most 1 | 0.27134 | nA | fast_hot | 0.7287 | schematic |
| Model's departure from Q / Cf less the transistor frame's, 1 pC at 2 pF | at least -0.2, at most 0.2 | 0.16845 | % | fast_hot | 0.03155 | schematic |
| Model's input noise against the noise bench's deck at the same corner, 133 fF, BW 3, 20 us | at least -5, at most 5 | -0.39994 | % | slow_cold | 4.6 | schematic |
| Model's supply coupling over the ripple bench's worst shift on the same supply, AVDD and VSS | at least 0.5, at most 2 | 1.495 | ratio | typical | 0.505 | schematic |
| Extracted core: read value after a previous channel at 1.5 V minus after one at 0 V | at least -1, at most 1 | 0.0255 | mV | fast_hot | 0.9745 | layout |
| Held set's CDS change for a 1.67 V swing of either cap of the other set, followers in reset | at least -50, at most 50 | 6.0841 | ppm | fast_hot | 43.92 | layout |

Both configurations ended in SIGNOFF PASS and the four planted faults were caught. The pending
list holds the drawn integrator, which is not built yet, and three items that no row of CI
fails: the placements of the reset release, samples and read against the ripple square other
than the ripple bench's four frames, which are not judged, whether on the bench's 10 ns grid or
between it; the part of the linearity bench's nonlinearity that the model does not account for;
and the integrator gain at the top of the range at the hot 3.0 V crossings. The run took 1,108 s
of wall time, with `make datasheet-plots` sharing the machine, and 110.2 minutes of CPU for all
that `make check` ran. The ngspice runs' analysis times, which are elapsed times, added up to
165.8 minutes. Outside CI, `make crossings` ran the block benches at the plan's crossings of the
corners (`doc/crossings.rst`, commit 505d739), where the integrator gain missed 90 dB at 2.52 V
at ss and ff, 85 C, 3.0 V.

## Use

`make sim` runs the whole channel at the typical corner and prints its CDS output for 1 pC at the
2 pF setting, on both sample sets.

`make check` netlists the leaf cells, draws and extracts the readout core, compiles the sequencer
and records its outputs for the replayed benches, runs the project's tests and then `signoff run`
on each configuration in `signoff/`. CI (`.ci/run`) installs what it needs, calls `make check` and
prints the analysis time of every ngspice run, their sum and the CPU time of all that `make check`
ran. ngspice's analysis time is elapsed time, so it exceeds the CPU time when runs share the cores.

The channel model (`model/`, described in the document "Channel model") is fitted at each
corner by the `model` bench, which runs its own block decks and one transistor frame and prints
the model's figures and its agreement with that frame.

Five targets run outside CI and write what they found into `doc/`.

| Target | Runs |
|---|---|
| `make crossings` | each block's shortest bench at the plan's crossings of the corners, into `doc/crossings.rst` |
| `make replay-check` | the chain frames replayed and with the sequencer co-simulated, to compare their reads |
| `make records` | the model's block decks at 20 mismatch samples and its 2,000-frame noise and linearity records, into `doc/records.rst` |
| `make plot` | the layout picture `doc/readout_core.png` |
| `make datasheet-plots` | the noise, timing, settle and linearity benches at one corner each, for the datasheet's plots in `doc/` |

## Tools

The project needs these tools on the path.

| Tool | Use |
|---|---|
| xschem | netlists the leaf cells with the kit's set-up |
| Magic | draws and extracts readout_core from `layout/readout_core.tcl` |
| KLayout Python module (`$PYTHON_EXE`) | marks the rppd bodies in the GDS, draws the layout picture |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the sequencer's bench and reset test, records its outputs for the benches, and runs it inside ngspice for `make replay-check` |
| Yosys and OpenSTA | the sequencer's power in the power bench |
| OpenROAD flow scripts (`$FLOW_HOME`) | place and route of the sequencer in the `flow` bench |
| signoff | the project's sign-off |
| Python 3 with numpy, scipy, pytest, matplotlib | figures from bench data, tests |

The kit is IHP SG13G2 under `$PDK_ROOT`. `signoff` judges every row of the specification at each
corner, and DRC, LVS and the extracted memory row of the drawn core. Only SIGNOFF PASS, the last
line of `signoff run`, is signed off. SIGNOFF OPEN means that every failure stands on the pending
list below.

## Pending

`signoff/pending` lists every row, part and planted fault that is not met or not built yet, with
its reason. CI prints it.

## Files

| Folder | Contents |
|---|---|
| schematic/ | xschem leaf cells |
| netlist/ | charge_integrator, readout_core and channel (SPICE) |
| layout/ | Magic script of readout_core and its GDS helpers |
| rtl/ | sequencer |
| logic/ | sequencer bench, reset test and its OpenROAD flow settings |
| bench/ | ngspice benches, their shared parts and the sequencer schedules they replay |
| model/ | the channel model's equations, its parameter file and the records' draws |
| measure/ | figures from bench data files, the sequencer's power and flow figures, the model's and the ripple bench's command runs |
| scripts/ | CPU report, crossings run, model records, README results table, datasheet plots |
| signoff/ | configurations, locked limits, the project's own rows (`signoff/own/`), pending list |
| doc/ | datasheet and its plots, design review table, design notes, crossings, model and its records, layout picture |
| tests/ | tests of the measurement code, scripts and recorder, planted faults, and the broken cases that show each row failing (`tests/cases/`) |
