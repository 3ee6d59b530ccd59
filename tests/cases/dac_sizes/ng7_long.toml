# ============================================================================
# ng7_long.toml  Seven 0.3 um long source fingers, long switch
# ============================================================================

[source]
w  = 2.1
l  = 4.0
ng = 7

[switch]
w  = 0.3
l  = 0.5
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
