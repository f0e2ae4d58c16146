kind = "analog"
kit = "sky130"

[library]
cells = ["bin_fingers", "bin_mirror"]
layout = "build/gds/{cell}.gds"
schematic = "netlist/{cell}.spice"
