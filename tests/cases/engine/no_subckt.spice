* a netlist with no cell in it
