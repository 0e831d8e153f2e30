* overload: recovery of the front end after a long overload of +-1.2 uA
* The start-up row's overload case lasts 2 ms; a sensor held in overload longer leaves more charge on Cdl.
* Here +1.2 uA and -1.2 uA each last 20 ms (1 us edges) from the operating point, then are released.
* recovery_p_us, recovery_n_us: the last time after the release that any of the start-up bench's settled
* conditions is violated (|OUTP - OUTN - final| <= 4 mV, |(OUTP + OUTN)/2 - VCM| <= 20 mV, ICP + ICN within
* 16..24 uA), with the run's end, 5 ms after the release, as the final value.
.include cells/bias.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/frontend.spice
.include cells/ring_mirror.spice
.param iov=0 tov=20m
VSUP VDDA 0 {vdd}
IREF VDDA IREF 1u
XB VDDA 0 IREF VBP VCM bias
XF VDDA 0 INP INN OUTP OUTN ICP ICN VCM VBP frontend
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
IIN INN INP pwl(0 0 1u {iov} {tov} {iov} {tov+1u} 0)
RS INP C1 1k
RCT C1 INN 10meg
CDL C1 INN 100n
.csparam trel={tov+1u}
.control
set num_threads=1
let t0 = trel
let nok = 0
let k = 0
foreach side p n
  if k = 0
    alterparam iov=1.2u
  else
    alterparam iov=-1.2u
  end
  let k = k + 1
  reset
  save outp outn vcm vmp#branch vmn#branch
  let tstop = t0 + 5m
  tran 2u $&tstop 0 4u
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
  if (abs(cm[n]) lt 20m) & (is[n] gt 16u) & (is[n] lt 24u)
    let tlus = tl*1e6
    let vdmin = vecmin(vd)
    let vdmax = vecmax(vd)
    echo "{$side} overload: OUTP - OUTN from $&vdmin to $&vdmax V, final $&vdf V"
    echo "recovery_{$side}_us = $&tlus"
    let nok = nok + 1
  else
    echo "ERROR: the run after the {$side} overload ends out of window"
  end
end
if nok lt 2
  quit 1
end
.endc
.end
