# ============================================================================
# ng2_wide.toml  Two 4 um source fingers at minimum length
# ============================================================================

[source]
w  = 8.0
l  = 0.13
ng = 2

[switch]
w  = 2.0
l  = 0.13
ng = 1

[array]
bits        = 6
always_on   = 8
core        = 9
ring        = 1
