ea_settle  settling of error_amp behind a flying-capacitor sampler
* ============================================================================
* ea_settle.sp  Settling of error_amp behind a flying-capacitor sampler
* ============================================================================

.option reltol=1e-4

* With held = 1 the sampler is open and ideal sources hold the inputs at
* VCMA +- dheld/2.
.param held  = 0
.param dheld = 0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
ven   EN    0 {vdd}
vdet  IBDET 0 0.6
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* SH is P1 low with 50 ps between the phases. With held = 1, P1 and SH stay
* low and P2 stays high.
vp1   P1    0 pulse(0 {1 - held} 2.4n 50p 50p 0.9n 8n)
vsh   SH    0 pulse({1 - held} 0 2.3n 50p 50p 1.1n 8n)
vheld HELD  0 {held}
vp2   P2    0 pulse({held * vdd} {vdd} 0.15n 50p 50p 1.15n 8n)

* ----------------------------------------------------------------------------
* Sampler model
* ----------------------------------------------------------------------------

* In P1 the A plates go to 0.61 V, the B plates to 0.59 V and the inputs
* to VCMA. In SH the A plates go to INP and the B plates to INN.
.model samplesw sw vt=0.5 vh=0 ron=100 roff=1e12
vtop  TOP   0 0.61
vbot  BOT   0 0.59
cf1   A1    B1    27.5f
cf2   B2    A2    27.5f
sa1   A1    TOP   P1 0 samplesw
sb1   B1    BOT   P1 0 samplesw
sa2   A2    TOP   P1 0 samplesw
sb2   B2    BOT   P1 0 samplesw
srp   INP   VCMA  P1 0 samplesw
srn   INN   VCMA  P1 0 samplesw
sha1  A1    INP   SH 0 samplesw
sha2  A2    INP   SH 0 samplesw
shb1  B1    INN   SH 0 samplesw
shb2  B2    INN   SH 0 samplesw

* held inputs
vhp   HP    VCMA  {dheld / 2}
vhn   HN    VCMA  {-dheld / 2}
shp   INP   HP    HELD 0 samplesw
shn   INN   HN    HELD 0 samplesw

* ----------------------------------------------------------------------------
* Amplifier and its load
* ----------------------------------------------------------------------------

xea   VDD 0 EN INP INN OUTP OUTN VCMA IBEA error_amp
xth   VDD 0 P2 OUTP OUTN HOLDP HOLDN track_hold
vvff  VFF   0 0.55
xcm   VDD 0 HOLDP HOLDN VFF 0 0 0 0 0 0 IBDAC IBOUT cm_adjust

* The holds (P2 low) and the inputs (sampler in SH) float in the operating
* point of the run, so they are given a start. Both are driven again within
* the first frame.
.ic v(HOLDP)=0.3 v(HOLDN)=0.3 v(INP)=0.45 v(INN)=0.45

* ----------------------------------------------------------------------------
* Output at the end of P2 against the settled output
* ----------------------------------------------------------------------------

.control
set num_threads=1

* twelve frames, the last P2 falling at 89.35 ns
tran 10p 89.5n 0 50p
let input_diff = v(inp) - v(inn)
let output_diff = v(outp) - v(outn)
meas tran input_end  find input_diff  at=89.35n
meas tran output_end find output_diff at=89.35n
if length(input_end) + length(output_end) = 2
else
  echo Error: output at the end of P2 not measured
  quit 1
end
let settle_p2_mv = 1000 * output_end
print settle_p2_mv
set p2_output = "$&output_end"

* The settled output comes from an operating point with the input
* difference at the end of P2 held across the inputs, so that the charge
* shared with the amplifier's own input and Miller capacitance cancels.
alterparam held = 1
alterparam dheld = $&input_end
reset
op
let settle_final_mv = 1000 * (v(outp) - v(outn))
print settle_final_mv
let settle_fraction = $p2_output / (v(outp) - v(outn))
print settle_fraction
.endc
