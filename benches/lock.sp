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

.control
set num_threads=1
save v(ringp) v(ringn)
let vth = 0.5*vdd
* ---- slope from +-20 nA, a short window (30 us settle, then ~100 us) ----
let dfs = vector(2)
let lv = vector(2)
let lv[0] = 20e-9
let lv[1] = -20e-9
let nok = 0
let j = 0
while j < 2
  alterparam iin = $&lv[j]
  reset
  tran 2n 140u 0
  meas tran tp1 when v(ringp)=$&vth rise=20
  meas tran tp2 when v(ringp)=$&vth rise=90
  meas tran tn1 when v(ringn)=$&vth rise=20
  meas tran tn2 when v(ringn)=$&vth rise=90
  if (tp2 > tp1) & (tn2 > tn1)
    let dfs[j] = 70/(tp2-tp1) - 70/(tn2-tn1)
    let nok = nok + 1
  end
  destroy all
  let j = j + 1
end
let slope = (dfs[0] - dfs[1]) / 40e-9
echo slope_hz_per_na = $&slope
* f at zero input is printed from the first small level's run below
* ---- six small inputs, each over >= 1.2 expected beat periods after 30 us ----
let lv6 = vector(6)
let lv6[0] = 0.5e-9
let lv6[1] = -0.5e-9
let lv6[2] = 1e-9
let lv6[3] = -1e-9
let lv6[4] = 2e-9
let lv6[5] = -2e-9
let ratio = vector(6)
let trk = 1e3
let j = 0
while j < 6
  let iinv = lv6[j]
  alterparam iin = $&iinv
  reset
  let dfe = slope * iinv * 1e9
  let tw = 1.2 / abs(dfe)
  let tstop = 30e-6 + tw + 5e-6
  tran 2n $&tstop 0
  let t0 = 30e-6
  let t1 = 30e-6 + tw
  meas tran p0 when v(ringp)=$&vth rise=1 from=$&t0
  meas tran n0 when v(ringn)=$&vth rise=1 from=$&t0
  meas tran pc trig at=$&t0 targ v(ringp) val=$&vth rise=1
  * count whole periods in the window: ring P then ring N
  let fpe = 1/(2 * pc + 1e-12)
  let np = floor(tw * 0.9 / 1.45e-6)
  meas tran p1 when v(ringp)=$&vth rise=$&np from=$&t0
  meas tran n1 when v(ringn)=$&vth rise=$&np from=$&t0
  let fp = (np - 1) / (p1 - p0)
  let fn = (np - 1) / (n1 - n0)
  let dfm = fp - fn
  let ratio[j] = dfm / dfe
  echo level iin_na = $&lv6[j] fp_hz = $&fp fn_hz = $&fn df_meas_hz = $&dfm df_exp_hz = $&dfe ratio = $&ratio[j]
  if ratio[j] < trk
    let trk = ratio[j]
  end
  let nok = nok + 1
  destroy all
  let j = j + 1
end
if nok = 8
  echo lock.track_min = $&trk
  print trk
  echo track_min = $&trk
else
  echo lock: a measure failed, no figure
end
.endc
.end
