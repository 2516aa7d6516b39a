# stand-in for the kit's LVS deck: a tap in the netlist that its extraction does not hold
source($input, $topcell)
deep
connect(input(1, 0), input(6, 0))
netlist
File.write($target_netlist, "* cell probe\n.SUBCKT probe\nR$1 VSS \\$1 ptap1 A=2.364p P=15.76u\n.ENDS probe\n")
