include = "signoff/minrail.limits.toml"

[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "minrail_pfal_xor2_1"
cells = ["minrail_pfal_buf_1"]
