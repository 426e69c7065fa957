include = "signoff/minrail.limits.toml"

[library]
cells = [
    "minrail_pfal_buf_1",  # buffer
    "minrail_vpcdrv_2",
    "minrail_pfal_and2_1",
]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "minrail_pfal_xor2_1"
