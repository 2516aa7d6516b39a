# stand-in for the kit's LVS deck: a tap without its place comment
File.write($target_netlist, "* cell probe\n.SUBCKT probe\nR$1 VSS \\$1 ptap1 A=2.364p P=15.76u\n.ENDS probe\n")
