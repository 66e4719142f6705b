* LEAF CELLS
* signoff puts the cells that it lists ahead of these, and ngspice keeps a subcircuit's first
* definition, so these copies serve only where pix_array alone is listed. The pixel copy also
* gives a bench a schematic pixel of its own once the array is extracted.
.include ../../build/netlist/pixel.spice
.include ../../build/netlist/col_bias.spice
.include ../../build/netlist/wake_bias.spice
.include ../../build/netlist/ramp_gen.spice
.include ../../build/netlist/col_out.spice
