gm_codes  Gm of cm_adjust at every DAC code
* ============================================================================
* gm_codes.sp  Gm of cm_adjust at all 64 DAC codes
* ============================================================================

.include $ROOT/build/horim/cm_adjust_bias.sp

* ----------------------------------------------------------------------------
* Supply, bias and output
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
idac  IBDAC 0 {ibdac}
iout  IBOUT 0 {ibout}

* i(vvff) is the current that the cell pushes into VFF
vvff  VFF   0 {vff}

* ----------------------------------------------------------------------------
* Differential input around the input CM
* ----------------------------------------------------------------------------

* The input CM comes from a diode-connected replica of M1 whose source sits
* at {vsource}, as the error amplifier's followers will be set.
vsrc  SREP  0 {vsource}
xrep  CM CM SREP SREP sg13_lv_pmos w={wpair} l={lpair} ng={ngpair}
irep  CM    0 {ireplica}
vind  DIFF  0 0
einp  INP   CM DIFF 0 0.5
einn  INN   CM DIFF 0 -0.5

* ----------------------------------------------------------------------------
* DAC switch lines from the code, active low
* ----------------------------------------------------------------------------

* bit b of code c is floor(c / 2^b) - 2 floor(c / 2^(b+1)); half a code is
* added so that floor never sees a swept value just below an integer
vcode CODE  0 0
bswn0 SWN0  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 1) + 2 * floor((v(CODE) + 0.5) / 2))
bswn1 SWN1  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 2) + 2 * floor((v(CODE) + 0.5) / 4))
bswn2 SWN2  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 4) + 2 * floor((v(CODE) + 0.5) / 8))
bswn3 SWN3  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 8) + 2 * floor((v(CODE) + 0.5) / 16))
bswn4 SWN4  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 16) + 2 * floor((v(CODE) + 0.5) / 32))
bswn5 SWN5  0 v = v(VDD) * (1 - floor((v(CODE) + 0.5) / 32) + 2 * floor((v(CODE) + 0.5) / 64))

xdut VDD 0 INP INN VFF SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 IBDAC IBOUT cm_adjust

* ----------------------------------------------------------------------------
* Gm of every code
* ----------------------------------------------------------------------------

.control
set num_threads=1

* One sweep, each point starting from the last one's solution, runs four
* times faster than a .tf from scratch at each code. At the default reltol
* the +-1 mV secant strays up to 0.14 % from .tf; at 1e-5, 0.01 %.
option reltol=1e-5

* +-1 mV at each code
dc vind -1m 1m 2m vcode 0 63 1
let current = i(vvff)
let gm = vector(64)
let code = 0
while code < 64
  let gm[code] = (current[2 * code + 1] - current[2 * code]) / 2m
  let value = gm[code]

  * two-digit names
  if code < 10
    echo gm_code_0$&code = $&value
  else
    echo gm_code_$&code = $&value
  end
  let code = code + 1
end

* Steps over the size of the mean step, so that a Gm falling with the code
* (swapped switch lines, exchanged pair) gives a negative figure
let steps = gm[1,63] - gm[0,62]
let mean_step = (gm[63] - gm[0]) / 63
let gm_min_step_pct = 100 * vecmin(steps) / abs(mean_step)
echo gm_min_step_pct = $&gm_min_step_pct

* Signed, so that an exchanged pair (all Gm negative) gives a ratio of 1 or
* less, and Gm of both signs a negative ratio
let gm_ratio = vecmax(gm) / vecmin(gm)
echo gm_ratio = $&gm_ratio
.endc
