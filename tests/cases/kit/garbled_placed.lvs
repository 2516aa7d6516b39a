# stand-in for the kit's LVS deck: a tap line without its well node, after its place comment
source($input, $topcell)
File.write($target_netlist, "* cell probe\n.SUBCKT probe\n* device instance $1 r0 *1 1.0,1.0 ptap1\nR$1 VSS ptap1 A=2.364p P=15.76u\n.ENDS probe\n")
