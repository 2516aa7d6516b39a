# stand-in for the kit's LVS deck: a netlist cut off in a tap line
source($input, $topcell)
File.write($target_netlist, "* cell probe\n.SUBCKT probe\nR$1 VSS\n.ENDS probe\n")
