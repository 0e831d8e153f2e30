* inl: static INL of the whole analog chain (rovcco), from ring periods.
*
* Nine evenly spaced static inputs from -600 to +600 nA, each from its own operating point (alterparam,
* reset, .op inside tran, rings kicked by .ic), through the Randles cell as the source impedance
* (Rs 1k + (Rct 10M || Cdl 100n) between INP and INN, the input current source across it; positive Iin
* flows out of the sensor into INP). IREF 1 uA from a bench source with 1 GOhm across it; TRIM at 32
* (mid-scale) through 10 kOhm; VDDA from {vdd} through 1 Ohm.
* Each level: the rings run from their kick to tmeas (5 us, two periods of the slowest ring), then each ring's
* mean period is taken over the whole periods in the window [tmeas, tmeas + twin] (30 us, about 12 to 30
* periods): first and last rising edge, the count of periods from the first period. The maximum step is
* 5 ns: the integration's own period error (0.15 ns rms a period at 10 ns, 0.05 ns at 5 ns) accumulates
* over the window, and at 10 ns it moved x by up to 0.025 % of full scale between windows of 15 periods.
* tmeas and twin are parameters, so that a second run can take its window elsewhere (--at tmeas=...).
* Transfer x = (fP - fN)/(fP + fN) (the product's code is S0 x); end-point line through x(-600 nA) and
* x(+600 nA); inl_pct = max |x - line| / (x(+600) - x(-600)) x 100 (share of the 1.2 uA span).
* Before it measures, each level checks the TIA output common mode (|(OUTP+OUTN)/2 - VCM| < 0.1 V at the
* end of the run) and the ring sum (fP + fN within +-50 % of 1.44 MHz); a failed check or a measure that
* did not run prints no figure.
* Prints: inl_pct, f0p_mhz and f0n_mhz (the rings at zero input).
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

.param iin=0
.param tmeas=5u
.param twin=30u
.csparam vthc={vdd/2}
.csparam tmeasc={tmeas}
.csparam tstopc={tmeas + twin}
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* sensor: current source and Randles cell between INP and INN
IIN inn inp {iin}
RS inp nrs 1k
RCT nrs inn 10meg
CDL nrs inn 100n
* reference current: 1 uA from a bench rail into IREF, 1 GOhm across the source
VREFS vref 0 {vdd}
IREF vref iref 1u
RREF vref iref 1G
* trim code 32 = 100000b through 10 kOhm
VT1 vt1 0 {vdd}
RT5 vt1 trim5 10k
RT4 0 trim4 10k
RT3 0 trim3 10k
RT2 0 trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k
XDUT vdda 0 inp inn iref trim0 trim1 trim2 trim3 trim4 trim5 ringp ringn rovcco
* the digital inputs the rings drive (~10 fF + wire, estimated wire load)
CLP ringp 0 10f
CLN ringn 0 10f
* kick: each ring started away from its metastable point
.ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd} v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd}

.control
set num_threads=1
save v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm)
let vth = vthc
let tm = tmeasc
let ts = tstopc
let lv = vector(9)
let x = vector(9)
let fpv = vector(9)
let fnv = vector(9)
let nok = 0
let j = 0
while j < 9
  let lv[j] = (j - 4) * 150e-9
  let iinv = lv[j]
  alterparam iin = $&iinv
  reset
  tran 5n $&ts 0 5n
  * a measure that fails leaves these guard values, which fail the checks below
  let p0 = 0
  let p0b = 0
  let p1 = 0
  let n0 = 0
  let n0b = 0
  let n1 = 0
  let vop = 9
  let von = 9
  let vcmr = 0
  meas tran p0 when v(ringp)=$&vth rise=1 from=$&tm
  meas tran p0b when v(ringp)=$&vth rise=2 from=$&tm
  meas tran p1 when v(ringp)=$&vth rise=last from=$&tm
  meas tran n0 when v(ringn)=$&vth rise=1 from=$&tm
  meas tran n0b when v(ringn)=$&vth rise=2 from=$&tm
  meas tran n1 when v(ringn)=$&vth rise=last from=$&tm
  meas tran vop avg v(xdut.outp) from=$&tm to=$&ts
  meas tran von avg v(xdut.outn) from=$&tm to=$&ts
  meas tran vcmr avg v(xdut.vcm) from=$&tm to=$&ts
  * whole periods in the window, counted by the first period (the ring's period moves far less than 1/np)
  let np = 0
  let nn = 0
  let fp = 0
  let fn = 1
  if (p0b > p0) & (n0b > n0)
    let np = floor((p1 - p0) / (p0b - p0) + 0.5)
    let nn = floor((n1 - n0) / (n0b - n0) + 0.5)
  end
  if (np >= 4) & (nn >= 4)
    let fp = np / (p1 - p0)
    let fn = nn / (n1 - n0)
  end
  let fpv[j] = fp
  let fnv[j] = fn
  let x[j] = (fp - fn) / (fp + fn)
  let cmerr = (vop + von) / 2 - vcmr
  let fsum = fp + fn
  let iinna = iinv * 1e9
  let xj = x[j]
  echo level: iin $&iinna nA, fP $&fp Hz over $&np periods, fN $&fn Hz over $&nn periods, x $&xj, output CM error $&cmerr V
  if (np >= 4) & (nn >= 4) & (abs(cmerr) < 0.1) & (fsum > 0.72e6) & (fsum < 2.16e6)
    let nok = nok + 1
  end
  let j = j + 1
end
let span = x[8] - x[0]
* positive Iin must raise RINGP against RINGN (the architecture, section Ports and signs)
if (nok = 9) & (span > 0)
  let worst = 0
  let j = 0
  while j < 9
    let line = x[0] + span * j / 8
    let dev = abs(x[j] - line)
    if dev > worst
      let worst = dev
    end
    let j = j + 1
  end
  let inl = 100 * worst / span
  let f0p = fpv[4] / 1e6
  let f0n = fnv[4] / 1e6
  echo inl_pct = $&inl
  echo f0p_mhz = $&f0p
  echo f0n_mhz = $&f0n
else
  echo inl: a level failed its check, a measure did not run or the sign is wrong, no figure
end
.endc
.end
