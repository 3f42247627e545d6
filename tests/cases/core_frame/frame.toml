# Core frame case: DRC and LVS of the core between two stand-ins

kind = "analog"
kit = "sky130"
name = "core_frame"

[vars]
folder = "build/tests/core_frame"

[library]
cells = ["core_frame"]
layout = "$folder/mag/core_frame.mag"
schematic = "$folder/core_frame.spice"
mag_path = ["$folder/mag", "build/mag"]
parasitics = "c"
