* channel: the whole channel, transistors and logic. rovcco (analog top) + rovcco_dig by d_cosim (Icarus).
*
* Sensor: input current source across the Randles cell (Rs 1k + (Rct 10M || Cdl 100n)) between INP and
* INN; positive Iin flows out of the sensor into INP. IREF 1 uA from a bench rail with 1 GOhm across the
* source; TRIM at 32 (mid-scale) through 10 kOhm; VDDA from {vdd} through 1 Ohm.
* CLK: 1 kHz, 10 ns edges, through 1 kOhm into the logic's input bridge (2 fF estimated pin load); rising
* edges e1..e5 at 0.02, 1.02, 2.02, 3.02, 4.02 ms. RST_N: low until 5 us, 10 ns edge, through 1 kOhm.
* Logic: rtl/rovcco_cosim.sv compiled by `make rtl` to build/rtl/rovcco_cosim.vvp; inputs {CLK RST_N RINGP
* RINGN} through adc_bridge at one threshold VDDA/2; outputs {VALID SUM[14:0] CODE[15:0]} through dac_bridge
* (0/1 V) to nodes this deck reads. Latency (the wrapper's header): the outputs after CLK edge n hold the
* counts between edges n-3 and n-2; VALID first rises after the 4th edge.
* One transient, two levels. Icarus's engine runs once per ngspice process ("This VVP simulation has
* already run and can not be reused" after reset, and a second d_cosim instance fails the same way), so
* the second level cannot come from a reset and a new operating point:
*   +600 nA from the operating point: the counts e1..e2 (0.02..1.02 ms) are the discarded sample (read
*     after e4), the counts e2..e3 (1.02..2.02 ms) the measured one (read after e5). The counters cross the
*     14-bit wrap during this level (R9).
*   the input then steps to -600 nA at 2.03 ms (10 us ramp), after e3 latched the measured counts; the
*     counts e3..e4 (2.02..3.02 ms: the step and its settling) are the discarded sample, e4..e5
*     (3.02..4.02 ms) the measured one.
*   Two more CLK edges, e6 at 4.03 ms and e7 at 4.04 ms, only move the counts latched at e5 out through
*     the sampler and the output register (discarded read after e6, measured read after e7); no sample
*     that they bound is read. Every sample that is read spans 1 ms between 1 kHz edges. This cuts 3 ms
*     of transient (design review R12: the deck runs about 470 time points a second).
* Each level checks the TIA output common mode (within 0.1 V of VCM), the ring sum from ring periods
* (within +-50 % of 1.44 MHz) over its measured window, VALID at both its samples, and that every measure
* ran; otherwise no figure.
*   gain_cpn = (CODE(+600) - CODE(-600)) / 16 / 1200       (a count is 16 LSB of CODE)
* Also printed: ratio_per_na = the (dP - dN)/(dP + dN) per nA from the same samples,
* (CODE(+600) - CODE(-600)) / 16 / S0 / 1200 with the S0 below, from which S0 is set (S0 = 1/ratio_per_na),
* and ring_ratio_per_na, the ring periods' own (fP - fN)/(fP + fN) per nA over the measured windows.
* rusage prints the accepted time points and the transient analysis time: their ratio is the time points
* per second of this deck (design review R12).
.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/vi_pair.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/frontend.spice
.include cells/trim_dac.spice
.include cells/ring_mirror.spice
.include cells/ring.spice
.include cells/cco.spice
.include cells/rovcco.spice

* S0 here must equal the RTL's (rtl/rovcco_dig.sv default); it only converts CODE back to a ratio
.csparam vthc={vdd/2}
.csparam s0c=1416
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* sensor
IIN inn inp pwl(0 600n 2.03m 600n 2.04m -600n)
RS inp nrs 1k
RCT nrs inn 10meg
CDL nrs inn 100n
* reference current
VREFS vref 0 {vdd}
IREF vref iref 1u
RREF vref iref 1G
* trim code 32 through 10 kOhm
VT1 vt1 0 {vdd}
RT5 vt1 trim5 10k
RT4 0 trim4 10k
RT3 0 trim3 10k
RT2 0 trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k
XDUT vdda 0 inp inn iref trim0 trim1 trim2 trim3 trim4 trim5 ringp ringn rovcco
* the logic's ring inputs (~10 fF + wire, estimated wire load)
CLP ringp 0 10f
CLN ringn 0 10f
* clock and reset from bench sources through 1 kOhm, with real edges (2 fF estimated pin load)
VCLKS clks 0 pwl(0 0 20u 0 20.01u {vdd} 0.52m {vdd} 0.52001m 0 1.02m 0 1.02001m {vdd} 1.52m {vdd}
+ 1.52001m 0 2.02m 0 2.02001m {vdd} 2.52m {vdd} 2.52001m 0 3.02m 0 3.02001m {vdd} 3.52m {vdd} 3.52001m 0
+ 4.02m 0 4.02001m {vdd} 4.025m {vdd} 4.02501m 0 4.03m 0 4.03001m {vdd} 4.035m {vdd} 4.03501m 0
+ 4.04m 0 4.04001m {vdd} 4.045m {vdd} 4.04501m 0)
RCLK clks clk 1k
CCLK clk 0 2f
VRSTS rsts 0 pwl(0 0 5u 0 5.01u {vdd})
RRST rsts rst_n 1k
CRST rst_n 0 2f

* ---- the logic by d_cosim ----
AIN [clk rst_n ringp ringn] [dclk drst dringp dringn] adcm
.model adcm adc_bridge(in_low={vdd/2} in_high={vdd/2})
ADIG [dclk drst dringp dringn] [dvalid
+ ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] rovcco_dig
* delay = 1 us: an output change of the logic (at a CLK edge) is then always scheduled straight away; with
* the default 1 ns, d_cosim cuts the analog step back to the output time, and a later rejected step can
* take SPICE time behind the Icarus time ("time reversal"), which voids the run. Only this deck reads the
* outputs, 4 us after each edge, and nothing analog depends on them.
.model rovcco_dig d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rovcco_cosim.vvp"] delay=1u
AOUT [dvalid
+ ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [valid
+ s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dacm
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd} v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd}

.control
set num_threads=1
save v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm) v(valid)
+ v(s14) v(s13) v(s12) v(s11) v(s10) v(s9) v(s8) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
let vth = vthc
let s0val = s0c
tran 20n 4.047m 0
let nok = 0
let codes = vector(2)
let xr = vector(2)
let lv = vector(2)
let lv[0] = 600
let lv[1] = -600
* per level: start of the measured window (ms), time of the discarded and of the measured read (ms)
let tw0 = vector(2)
let tw0[0] = 1.02e-3
let tw0[1] = 3.02e-3
let trd = vector(2)
let trd[0] = 3.024e-3
let trd[1] = 4.034e-3
let trm = vector(2)
let trm[0] = 4.024e-3
let trm[1] = 4.044e-3
let j = 0
while j < 2
  let ta = tw0[j]
  let tb = tw0[j] + 1e-3
  let td = trd[j]
  let tm = trm[j]
  * a measure that fails leaves these guard values, which fail the checks below
  let p0 = 0
  let p1 = 0
  let n0 = 0
  let n1 = 0
  let vop = 9
  let von = 9
  let vcmr = 0
  let va1 = 0
  let va2 = 0
  let bad = 0
  * ring periods over the measured window, 200 periods each
  meas tran p0 when v(ringp)=$&vth rise=1 from=$&ta
  meas tran p1 when v(ringp)=$&vth rise=201 from=$&ta
  meas tran n0 when v(ringn)=$&vth rise=1 from=$&ta
  meas tran n1 when v(ringn)=$&vth rise=201 from=$&ta
  meas tran vop avg v(xdut.outp) from=$&ta to=$&tb
  meas tran von avg v(xdut.outn) from=$&ta to=$&tb
  meas tran vcmr avg v(xdut.vcm) from=$&ta to=$&tb
  meas tran va1 find v(valid) at=$&td
  meas tran va2 find v(valid) at=$&tm
  * CODE (two's complement) and SUM from their bits
  let code = 0
  let wt = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let bit = -1
    meas tran bit find v(c$b) at=$&tm
    let bad = bad + (bit lt 0)
    let code = code + wt * (bit gt 0.5)
    let wt = 2 * wt
  end
  let bit = -1
  meas tran bit find v(c15) at=$&tm
  let bad = bad + (bit lt 0)
  let code = code - 32768 * (bit gt 0.5)
  let sum = 0
  let wt = 1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let bit = -1
    meas tran bit find v(s$b) at=$&tm
    let bad = bad + (bit lt 0)
    let sum = sum + wt * (bit gt 0.5)
    let wt = 2 * wt
  end
  let fp = 200 / (p1 - p0)
  let fn = 200 / (n1 - n0)
  let fsum = fp + fn
  let cmerr = (vop + von) / 2 - vcmr
  let codes[j] = code
  let xr[j] = (fp - fn) / fsum
  let lvj = lv[j]
  echo level: iin $&lvj nA, CODE $&code, SUM $&sum, VALID $&va1 $&va2, fP $&fp Hz, fN $&fn Hz, output CM error $&cmerr V
  if (p1 > p0) & (n1 > n0) & (abs(cmerr) < 0.1) & (fsum > 0.72e6) & (fsum < 2.16e6) & (va1 > 0.5) & (va2 > 0.5) & (bad = 0)
    let nok = nok + 1
  end
  let j = j + 1
end
rusage all
let npts = length(time)
echo run: $&npts time points kept
* positive Iin must give positive CODE (design review R8)
if (nok = 2) & (codes[0] > 0) & (codes[1] < 0)
  let gain = (codes[0] - codes[1]) / 16 / 1200
  let rpn = (codes[0] - codes[1]) / 16 / s0val / 1200
  let rpnf = (xr[0] - xr[1]) / 1200
  echo gain_cpn = $&gain
  echo ratio_per_na = $&rpn
  echo ring_ratio_per_na = $&rpnf
else
  echo channel: a check failed, a measure did not run or the sign is wrong, no figure
end
.endc
.end
