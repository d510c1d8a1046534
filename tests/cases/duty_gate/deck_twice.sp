lo_core from the netlist and again from its own file
.include one_finger.spice
.include "core_again.spice"
.end
