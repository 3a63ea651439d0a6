include = "signoff/buffer.limits.toml"

[library]
cells = ["ref_buffer"]
schematic = "ip/{cell}.spice"
layout = "build/layout/ref_buffer.gds"
