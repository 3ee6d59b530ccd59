# ============================================================================
# ng1_long.toml  Single long source finger, long switch
# ============================================================================

[source]
w  = 4.0
l  = 4.0
ng = 1

[switch]
w  = 1.0
l  = 0.5
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
