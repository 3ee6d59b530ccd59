# ============================================================================
# subset.toml  Small table grid for the unit tests
# ============================================================================

kit = "ihp-sg13g2"

[mos]
corners       = ["tt"]
devices       = ["sg13_lv_nmos", "sg13_lv_pmos"]
temps         = [27]
finger_widths = [1]
lengths       = [0.13, 1]
vds           = [0.3, 0.6]
vsb           = { start = 0.0, stop = 0.4, step = 0.2 }
vgs           = { start = 0.0, stop = 1.2, step = 0.01 }

[rppd]
corners = ["typ"]
temps   = [27]
widths  = [1]
lengths = [2, 4, 8]
