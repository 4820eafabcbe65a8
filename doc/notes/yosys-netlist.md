# Yosys netlist of the counter

Yosys's write_spice leaves out the `.subckt` wrapper of the module marked top, takes each cell's
port order from the Liberty and drops the supplies. The synthesis script clears the top
attribute, builds cell stubs in the kit's SPICE port order with VDD and VSS, and refuses to write
a netlist that holds anything but kit cells (write_spice joins two nets with a 0 V source
otherwise). In a Tcl script run by `yosys -c` the Tcl builtins `rename` and `cd` hide the Yosys
commands, so every command is called as `yosys <command>`.
