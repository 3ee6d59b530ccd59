# ============================================================================
# ng8_short.toml  Eight 0.3 um short source fingers, wide switch
# ============================================================================

[source]
w  = 2.4
l  = 0.13
ng = 8

[switch]
w  = 2.0
l  = 0.13
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
