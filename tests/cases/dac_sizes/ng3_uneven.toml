# ============================================================================
# ng3_uneven.toml  Three source fingers of 5/3 um each
# ============================================================================

[source]
w  = 5.0
l  = 1.0
ng = 3

[switch]
w  = 0.7
l  = 0.13
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
