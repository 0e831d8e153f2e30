* lock: do the two rings of the cco pull together near zero input through their shared supply?
*
* The cco alone, fed as the V-I stage feeds it: ICP = IT + k Iin, ICN = IT - k Iin from one common bias IT
* (10.6 uA, which puts each ring at its 2.65 uA idle current), through high-impedance current sources
* (1 GOhm in parallel) from a quiet bench rail, so that the rings couple only through VDDA, VSS and the
* chip. k = 8 (the architecture, section Gain). VDDA comes from {vdd} through 10 Ohm with no decoupling
* at the pin (no off-chip capacitor, no bond inductance: the worst resistive case); the rings' own RC
* filters are inside the cco.
* Expected frequency difference: the slope of (fP - fN) against Iin measured at +-20 nA (where a lock
* cannot hold), times Iin. For each of Iin = +-0.5, +-1, +-2 nA the measured difference over a window of
* at least one expected beat period is divided by the expected one:
*   lock.track_min = the smallest of those six ratios (1.0 tracks perfectly, 0 is a lock).
* Each level starts from its own operating point with the rings kicked out of phase by .ic.
.include cells/ring_mirror.spice
.include cells/ring.spice
.include cells/cco.spice

.param iin=0 it=10.6u k=8
.csparam vthc={vdd/2}
VSUP vsup 0 {vdd}
RSUP vsup vdda 10
VBR vbr 0 {vdd}
IP vbr icp {it + k*iin}
RIP vbr icp 1G
IN vbr icn {it - k*iin}
RIN vbr icn 1G
XCCO vdda 0 icp icn ringp ringn cco
* the digital inputs the rings drive (~10 fF + wire, estimated wire load)
CLP ringp 0 10f
CLN ringn 0 10f
* kick: the two rings start from different states
.ic v(xcco.xringp.n1)=0 v(xcco.xringp.n2)={vdd} v(xcco.xringn.n1)={vdd} v(xcco.xringn.n2)=0
* reltol 3e-4 in place of the configured 1e-4, for CI's CPU budget: track_min read 0.989 / 0.998 / 0.986 at
* tt / slow / fast against 0.994 / 0.998 / 0.994 (design notes)
.options reltol=3e-4

.control
set num_threads=1
save v(ringp) v(ringn)
* every vector that outlives one tran is made here, before the first analysis, in the const plot
let vth = vthc
let nok = 0
let slope = 0
let trk = 1e3
let lv6 = vector(6)
let lv6[0] = 0.5e-9
let lv6[1] = -0.5e-9
let lv6[2] = 1e-9
let lv6[3] = -1e-9
let lv6[4] = 2e-9
let lv6[5] = -2e-9
* ---- slope from +-20 nA: 30 us to settle, then 70 periods ----
let dfs = vector(2)
let lv = vector(2)
let lv[0] = 20e-9
let lv[1] = -20e-9
let j = 0
while j < 2
  let iinv = lv[j]
  alterparam iin = $&iinv
  reset
  * 5 ns maximum step in every run: at 10 ns the shared time steps pull the rings together numerically
  * (+0.5 nA at tt read 0.957, against 0.998 at 5 ns and 0.995 at 2 ns)
  tran 5n 160u 0
  * a measure that fails leaves these guard values, which fail the checks below
  let tp1 = 0
  let tp2 = 0
  let tn1 = 0
  let tn2 = 0
  meas tran tp1 when v(ringp)=$&vth rise=1 from=30u
  meas tran tp2 when v(ringp)=$&vth rise=71 from=30u
  meas tran tn1 when v(ringn)=$&vth rise=1 from=30u
  meas tran tn2 when v(ringn)=$&vth rise=71 from=30u
  let dfs[j] = 70/(tp2-tp1) - 70/(tn2-tn1)
  if (tp2 > tp1) & (tn2 > tn1)
    let nok = nok + 1
  end
  let j = j + 1
end
let slope = (dfs[0] - dfs[1]) / 40
echo slope_hz_per_na = $&slope
* ---- six small inputs, each over 1.05 expected beat periods, after 30 us ----
let j = 0
while j < 6
  let iinv = lv6[j]
  alterparam iin = $&iinv
  reset
  let tstop = 40e-6 + 1.05 / abs(slope * iinv * 1e9)
  * vectors made before tran are lost with its plot: keep the stop time in a variable
  set tstopv = "$&tstop"
  tran 5n $tstopv 0
  let iinv = lv6[j]
  let dfe = slope * iinv * 1e9
  let tw = 1.05 / abs(dfe)
  * count ring P's periods over 10 periods to size the window in whole periods
  meas tran c0 when v(ringp)=$&vth rise=1 from=30u
  meas tran c1 when v(ringp)=$&vth rise=11 from=30u
  let np = floor(tw / ((c1 - c0) / 10)) - 1
  let p0 = 0
  let p1 = 0
  let n0 = 0
  let n1 = 0
  meas tran p0 when v(ringp)=$&vth rise=1 from=30u
  meas tran p1 when v(ringp)=$&vth rise=$&np from=30u
  meas tran n0 when v(ringn)=$&vth rise=1 from=30u
  meas tran n1 when v(ringn)=$&vth rise=$&np from=30u
  let fp = (np - 1) / (p1 - p0)
  let fn = (np - 1) / (n1 - n0)
  let dfm = fp - fn
  let rt = dfm / dfe
  let iinna = iinv * 1e9
  echo level: iin $&iinna nA, fP $&fp Hz, fN $&fn Hz, measured $&dfm Hz, expected $&dfe Hz, ratio $&rt
  * the whole periods counted must still span one expected beat period
  if (p1 > p0) & (n1 > n0) & (np > 100) & ((p1 - p0) * abs(dfe) > 1)
    let nok = nok + 1
  end
  if rt < trk
    let trk = rt
  end
  let j = j + 1
end
if nok = 8
  echo track_min = $&trk
else
  echo lock: a measure did not run, no figure
end
.endc
.end
