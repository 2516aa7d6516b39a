# stand-in for the kit's LVS deck: it writes no netlist
puts "nothing written"
