# ============================================================================
# ng1_short.toml  Single short source finger, narrow switch
# ============================================================================

[source]
w  = 0.5
l  = 0.13
ng = 1

[switch]
w  = 0.3
l  = 0.13
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
