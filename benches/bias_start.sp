bias_start  power-down current and start-up time of bias
* ============================================================================
* bias_start.sp  Power-down current and start-up time of bias
* ============================================================================

* Trapezoidal integration leaves the current into IBDET in a point-to-point
* ring of several percent, which the 1 % band would catch.
.option reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
ven   EN    0 pwl(0 0 10n 0 10.05n {vdd})

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------

vdet  IBDET 0 0.6
vdac  IBDAC 0 0.6
vout  IBOUT 0 0.6
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias

xea   VDD 0 EN VCMA VCMA OUTP OUTN VCMA IBEA error_amp

* ----------------------------------------------------------------------------
* Power-down current and start-up
* ----------------------------------------------------------------------------

.control
set num_threads=1

tran 10p 200n 0 100p
meas tran supply_pd avg i(vvdd) from=2n to=9n
meas tran detector_final avg i(vdet) from=150n to=200n
if length(supply_pd) + length(detector_final) = 2
else
  echo Error: supply or detector current not measured
  quit 1
end
let pd_current_ua = -1e6 * supply_pd
print pd_current_ua

* A bias that never starts settles too, at zero: the final current must be
* that of a running core (2 uA at tt, 1.3 uA to 3.3 uA over the corners).
let detector_ua = 1e6 * detector_final
print detector_ua
if detector_ua < 0.5
  echo Error: the bias did not start, IBDET carries $&detector_ua uA
  quit 1
end

* The current stays within 1 % of its final value from the last time its
* error crosses the band. At 200 ns it must be inside the band, or the
* last crossing is not the settling.
let band_error = abs(i(vdet) - detector_final) - 0.01 * abs(detector_final)
let end_error = band_error[length(band_error) - 1]
meas tran settled when band_error=0 cross=last
if length(settled) = 1
else
  echo Error: detector current never enters the 1 % band
  quit 1
end
if end_error >= 0
  echo Error: detector current outside the 1 % band at 200 ns
  quit 1
end
let start_ns = (settled - 10.025n) * 1e9
print start_ns
.endc
