# stand-in for the kit's LVS deck: a device letter that the tap deck does not know
source($input, $topcell)
File.write($target_netlist, "* cell probe\n.SUBCKT probe\nZ$1 VSS VDD zz\n.ENDS probe\n")
