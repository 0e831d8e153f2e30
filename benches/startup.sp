* startup: worst settling time of the front end over six start-up cases (the architecture, section
* Stability and start-up; design review R2, R10):
*   1 supply ramp from 0 (VDDA and IREF ramp in 20 us, every node from 0 V, uic)
*   2 OUTP, OUTN, INP, INN started at VDDA by .ic (supply on)
*   3 Cdl started at +3 mV, 4 at -3 mV (a 3-sigma OTA offset), the rest at its operating point
*   5 +1.2 uA, 6 -1.2 uA overload for 2 ms (1 us edges), then released
* Loads: the real ring mirrors on ICP/ICN (outputs held at the rings' mean node, 1.0 V), Randles cell.
* Cdl's initial charge: a bench source VDL in series with Cdl is dl at the operating point and falls to
* 0 in 1 us at t = 0, so the cell starts with V(Cdl) offset by -dl from its steady state (dl = -3 mV
* gives +3 mV). The .ic lines hold OUTP, OUTN, INP, INN at the case's own operating-point values
* (a no-op) except in case 2, where they are VDDA.
* Settled (from t0 = 0, or the release at 2 ms) once, for good, all of:
*   |(OUTP - OUTN) - its final value| <= 4 mV   (1% of the 0.4 V full-scale swing, 6 nA at the input)
*   |(OUTP + OUTN)/2 - VCM| <= 20 mV
*   ICP + ICN (the two ring-mirror inputs) within 16..24 uA
* settle_us: the last time any of these is violated, less t0, worst case. Each run's end (2.5 ms
* after t0) is its final value; a run whose end is not at VCM with ICP + ICN in window prints no figure.
.include cells/bias.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/frontend.spice
.include cells/ring_mirror.spice
.param v0=1 i0=1u dl=0 iov=0 ic1=0 ic2=0 ic3=0 ic4=0
VSUP VSUP 0 pwl(0 {v0*vdd} 20u {vdd})
RSUP VSUP VDDA 1
IREF VSUP IREF pwl(0 {i0} 20u 1u)
XB VDDA 0 IREF VBP VCM bias
XF VDDA 0 INP INN OUTP OUTN ICP ICN VCM VBP frontend
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
* sensor: overload current (out of the sensor into INP) and Randles cell; VDL sets Cdl's start
IIN INN INP pwl(0 0 1u {iov} 2000u {iov} 2001u 0)
RS INP C1 1k
RCT C1 INN 10meg
CDL C1 CX 100n
VDL CX INN pwl(0 {dl} 1u 0)
.ic v(outp)={ic1} v(outn)={ic2} v(inp)={ic3} v(inn)={ic4}
.control
set num_threads=1
let worst = 0
let bad = 0
* case: 1 ramp, 2 ic at VDDA, 3 Cdl +3 mV, 4 Cdl -3 mV, 5 +overload, 6 -overload
foreach c 1 2 3 4 5 6
  alterparam v0=1
  alterparam i0=1u
  alterparam dl=0
  alterparam iov=0
  let t0 = 0
  if $c = 3
    alterparam dl=-3m
  end
  if $c = 4
    alterparam dl=3m
  end
  if $c = 5
    alterparam iov=1.2u
    let t0 = 2001u
  end
  if $c = 6
    alterparam iov=-1.2u
    let t0 = 2001u
  end
  if $c = 1
    alterparam v0=0
    alterparam i0=0
    alterparam ic1=0
    alterparam ic2=0
    alterparam ic3=0
    alterparam ic4=0
    reset
    save outp outn vcm vdda vmp#branch vmn#branch
    tran 1u 2500u 0 2u uic
  else
    * the case's own operating point (its .ic values, then held by .ic: a no-op)
    alterparam ic1=0.9
    alterparam ic2=0.9
    alterparam ic3=0.9
    alterparam ic4=0.9
    reset
    op
    let q1 = v(outp)
    let q2 = v(outn)
    let q3 = v(inp)
    let q4 = v(inn)
    if $c = 2
      let q1 = v(vdda)
      let q2 = v(vdda)
      let q3 = v(vdda)
      let q4 = v(vdda)
    end
    alterparam ic1=$&q1
    alterparam ic2=$&q2
    alterparam ic3=$&q3
    alterparam ic4=$&q4
    reset
    save outp outn vcm vmp#branch vmn#branch
    let tstop = t0 + 2500u
    tran 1u $&tstop 0 2u
  end
  let n = length(time) - 1
  let vd = v(outp) - v(outn)
  let cm = (v(outp) + v(outn))/2 - v(vcm)
  let is = i(vmp) + i(vmn)
  let vdf = vd[n]
  let viol = (abs(vd - vdf) gt 4m) | (abs(cm) gt 20m) | (is lt 16u) | (is gt 24u)
  let tl = vecmax(time*viol) - t0
  if tl lt 0
    let tl = 0
  end
  let ok = (abs(cm[n]) lt 20m) & (is[n] gt 16u) & (is[n] lt 24u)
  if ok
    let tlus = tl*1e6
    echo "case $c: settled after $&tlus us (final OUTP-OUTN $&vdf V)"
    if tl gt worst
      let worst = tl
    end
  else
    let cmn = cm[n]
    let isn = is[n]
    echo "ERROR: case $c ends out of window: common mode error $&cmn V, ICP+ICN $&isn A"
    let bad = 1
  end
  * DATASHEET CURVE
  * Case 1 from 0 to twice its settling time (at least 100 us): the first simulated point at or after
  * each hundredth of that span, one "curve ramp T OUTP OUTN VCM VDDA ICP+ICN" line each, never
  * "name = value", which is read as a figure.
  if $c = 1
    let span = 100u
    if 2*tl gt span
      let span = 2*tl
    end
    if span gt time[n-1]
      let span = time[n-1]
    end
    let tnext = 0
    let point = 0
    while time[point] le span
      if time[point] ge tnext
        let tp = time[point]
        let vp = v(outp)[point]
        let vn = v(outn)[point]
        let vc = v(vcm)[point]
        let vs = v(vdda)[point]
        let ip = is[point]
        echo "curve ramp $&tp $&vp $&vn $&vc $&vs $&ip"
        let tnext = tnext + span/100
      end
      let point = point + 1
    end
  end
end
if bad
  echo "ERROR: a case did not settle to a good state; no figure printed"
  quit 1
end
let settle_us = worst*1e6
echo "settle_us = $&settle_us"
.endc
.end
