* ----------------------------------------------------------------------------
* core_memory.sp  read value against the previous channel's level, drawn core alone
* ----------------------------------------------------------------------------

* The memory bench of the channel on the drawn core alone. Each core's bias comes from its own
* bias generator and every control passes a kit buffer and a level shifter, as in the channel,
* so the T-gates see the shifter's skew between their two halves.
.include ../netlist/readout_core.spice
.include ../build/netlist/core_bench_parts.spice
.include control.inc
.include pair_drive_channel.inc
.include readout_pair.inc
.include memory_pairs.inc
