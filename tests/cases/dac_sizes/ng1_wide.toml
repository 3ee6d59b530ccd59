# ============================================================================
# ng1_wide.toml  Single 8 um source finger, widest switch
# ============================================================================

[source]
w  = 8.0
l  = 0.13
ng = 1

[switch]
w  = 2.0
l  = 0.13
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
