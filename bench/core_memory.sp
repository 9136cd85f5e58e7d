* ----------------------------------------------------------------------------
* core_memory.sp  read value against the previous channel's level, drawn core alone
* ----------------------------------------------------------------------------

* The memory bench of the channel with the cores' bias and controls from bench sources, so that
* the row is judged on the extracted core and on nothing that is not drawn.
.include ../netlist/readout_core.spice
.include pair_drive_core.inc
.include readout_pair.inc
.include memory_pairs.inc
