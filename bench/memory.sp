* ----------------------------------------------------------------------------
* memory.sp  read value against the previous channel's level
* ----------------------------------------------------------------------------

* The cores' bias and controls come from the channel's own bias generators, kit buffers and
* level shifters.
.include ../netlist/readout_core.spice
.include control.inc
.include pair_drive_channel.inc
.include readout_pair.inc
.include memory_pairs.inc
