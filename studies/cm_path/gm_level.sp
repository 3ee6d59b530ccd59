gm_level  Gm of the extracted cm_adjust at every code over its input CM, VFF held
* ============================================================================
* gm_level.sp  Gm ratio and M2's VSD against the input CM (study)
* ============================================================================

.option reltol=1e-5
.param vff  = 0.69
.param incm = 0.25

vvdd  VDD   0 {vdd}
ven   EN    0 {vdd}
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias
vdet  IBDET 0 0.6
vea   IBEA  0 0.6
vvff  VFF   0 {vff}
vcmin CM    0 {incm}
vind  DIFF  0 0
einp  INP   CM DIFF 0 0.5
einn  INN   CM DIFF 0 -0.5
vcode CODE  0 0
bswn0 SWN0  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 1) + 2 * floor((v(CODE) + 0.5) / 2))
bswn1 SWN1  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 2) + 2 * floor((v(CODE) + 0.5) / 4))
bswn2 SWN2  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 4) + 2 * floor((v(CODE) + 0.5) / 8))
bswn3 SWN3  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 8) + 2 * floor((v(CODE) + 0.5) / 16))
bswn4 SWN4  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 16) + 2 * floor((v(CODE) + 0.5) / 32))
bswn5 SWN5  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 32) + 2 * floor((v(CODE) + 0.5) / 64))
xdut VDD 0 INP INN VFF SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 IBDAC IBOUT cm_adjust

.control
set num_threads=1
let levels = vector(6) * 0.05 + 0.15
let i = 0
while i < 6
  let lev = levels[i]
  alterparam incm = $&lev
  reset
  dc vind -1m 1m 2m vcode 0 63 1
  let current = i(vvff)
  let s2 = v(xdut.s2)
  let gm0 = (current[1] - current[0]) / 2m
  let gm32 = (current[65] - current[64]) / 2m
  let gm63 = (current[127] - current[126]) / 2m
  let vsd0 = s2[0] - v(vff)[0]
  let vsd63 = s2[126] - v(vff)[126]
  let ratio = gm63 / gm0
  echo level $&lev gm0 $&gm0 gm32 $&gm32 gm63 $&gm63 ratio $&ratio vsd0 $&vsd0 vsd63 $&vsd63
  let i = i + 1
end
.endc
.end
