# ============================================================================
# ng8_large.toml  Eight 1 um long source fingers, wide long switch
# ============================================================================

[source]
w  = 8.0
l  = 4.0
ng = 8

[switch]
w  = 2.0
l  = 0.5
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
