# ============================================================================
# ng5_mid.toml  Five 1 um source fingers
# ============================================================================

[source]
w  = 5.0
l  = 1.0
ng = 5

[switch]
w  = 0.6
l  = 0.2
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
