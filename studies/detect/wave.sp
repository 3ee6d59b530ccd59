* ============================================================================
* wave.sp  Waveforms of detect at one level, package nominal and 100 ps late
* ============================================================================
*
* Study deck, run by studies/detect/wave.sh. The period, clocks and node
* waveforms are those of benches/detect_sweep.sp at e = 0. Writes nom.txt
* and late.txt with INP, the P sensor's gate and output, the RP sensor's
* gate and output, the RP plate, X+ - X- and the voltage across CF1, and
* prints the highest gate voltages of P and RP after the first period.
* The four-sensor form of this study is no longer built: detect_bias.sp
* and its netlist are gone, so the deck runs only on a checkout before
* revision 3. The floating-node study of revision 3 is studies/detect/rev3/.
.include $ROOT/build/horim/detect_bias.sp
.param level = 0.35
.param tshift = 0
vvdd  VDD   0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 {level}
vvcma VCMA  0 {vcma}
ibias VDD   IBIAS {ibias}
vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.475n 50p 50p 6.35n 8n)
cxp   XP    0 {cin}
cxn   XN    0 {cin}
vramp RAMP  0 pulse(0 1 {1.5n + tshift} 0.3n 10p 2.3n 4n)
vpull PULL  0 pulse(0 1 3.55n 100p 10p 0.45n 4n)
binp  INP   0 v = v(VRST) + ({level} - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {level}) * v(PULL)
binn  INN   0 v = v(VRST) + ({level} - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {level}) * v(PULL)
xdut  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect
.control
set num_threads=1
option reltol=1e-4
tran 5p 18n 0 5p
meas tran gp_peak max v(xdut.gp) from=4n to=18n
meas tran grp_peak max v(xdut.grp) from=4n to=18n
wrdata nom.txt v(inp) v(xdut.gp) v(xdut.sp) v(xdut.grp) v(xdut.srp) v(xdut.plrp) v(xp)-v(xn) v(xdut.a1)-v(xdut.b1)
alterparam tshift = 100p
reset
tran 5p 18n 0 5p
wrdata late.txt v(inp) v(xdut.gp) v(xdut.sp) v(xdut.grp) v(xdut.srp) v(xdut.plrp) v(xp)-v(xn) v(xdut.a1)-v(xdut.b1)
.endc
