include = "signoff/macro.limits.toml"

[library]
cells = ["bg_core", "ref_buffer"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "ref_buffer"
layout = "build/layout/ref_buffer.gds"

[[spec]]
name = "force_tracking"
figure = "cm_range.force_error_mv"
max = 10
unit = "mV"
about = "Force-mode tracking error"

[[bench]]
name = "logic"
command = "make -s logic-figures"
no_corners = "logic simulation in Icarus has no analog corner"
