* power: analog supply power of the channel at zero input, from a transient.
*
* The whole analog chain (rovcco) at zero input with the Randles cell across INP/INN, IREF 1 uA from a bench
* rail (1 GOhm across the source), TRIM at 32 through 10 kOhm, VDDA from {vdd} through 1 Ohm.
* The rings are kicked by .ic; after 20 us the VDDA current is averaged over 60 us (about 40 ring periods).
*   p_uw = {vdd} x mean I(VDDA) + {vdd} x 1 uA
* The IREF term is the bench's IREF source voltage (its rail, {vdd}) times 1 uA: the power the reference
* costs the supply that makes it (the pin itself sits at an NMOS Vgs, ~0.6 V, i.e. less).
* Before it prints, the run checks the TIA output common mode (within 0.1 V of VCM) and the ring sum
* (fP + fN within +-50 % of 1.44 MHz); a failed check or measure prints no figure.
* Prints: p_uw, idda_ua (mean VDDA current).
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

.csparam vthc={vdd/2}
.csparam vddc={vdd}
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
* sensor at zero current: the Randles cell alone between INP and INN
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
* the digital inputs the rings drive (~10 fF + wire, estimated wire load)
CLP ringp 0 10f
CLN ringn 0 10f
.ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd} v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd}

.control
set num_threads=1
save v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm) i(VSUP)
let vth = vthc
tran 10n 80u 0
* a measure that fails leaves these guard values, which fail the checks below
let p0 = 0
let p1 = 0
let n0 = 0
let n1 = 0
let vop = 9
let von = 9
let vcmr = 0
let isup = 1
meas tran p0 when v(ringp)=$&vth rise=1 from=20u
meas tran p1 when v(ringp)=$&vth rise=16 from=20u
meas tran n0 when v(ringn)=$&vth rise=1 from=20u
meas tran n1 when v(ringn)=$&vth rise=16 from=20u
meas tran vop avg v(xdut.outp) from=20u to=80u
meas tran von avg v(xdut.outn) from=20u to=80u
meas tran vcmr avg v(xdut.vcm) from=20u to=80u
meas tran isup avg i(VSUP) from=20u to=80u
let fsum = 15 / (p1 - p0) + 15 / (n1 - n0)
let cmerr = (vop + von) / 2 - vcmr
let idda = -isup * 1e6
let p = vddc * (-isup + 1e-6) * 1e6
echo check: ring sum $&fsum Hz, output CM error $&cmerr V
if (p1 > p0) & (n1 > n0) & (abs(cmerr) < 0.1) & (fsum > 0.72e6) & (fsum < 2.16e6) & (idda > 0)
  echo p_uw = $&p
  echo idda_ua = $&idda
else
  echo power: the common mode or ring sum check failed, or a measure did not run, no figure
end
.endc
.end
