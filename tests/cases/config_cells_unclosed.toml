[library]
cells = ["minrail_pfal_buf_1",
    "minrail_pfal_xor2_1",
