# ============================================================================
# ng4_mid.toml  Four source fingers, mid-size switch
# ============================================================================

[source]
w  = 6.0
l  = 0.35
ng = 4

[switch]
w  = 1.5
l  = 0.3
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
