* netlist cut off in a device line
.subckt garbled A Y VDD VSS
X0 Y A VSS
