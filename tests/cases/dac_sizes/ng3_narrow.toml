# ============================================================================
# ng3_narrow.toml  Three 0.3 um source fingers, narrow switch
# ============================================================================

[source]
w  = 0.9
l  = 0.5
ng = 3

[switch]
w  = 0.3
l  = 0.13
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
