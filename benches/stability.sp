* stability: DM and CM loop gain of the TIA by Middlebrook's double injection at the OTA outputs
* Load: Randles cell (Rs 1k + (Rct 10M || Cdl 100n)) between INP and INN, the V-I stage with its
* Rdeg, tails and the real ring-mirror inputs on ICP/ICN, the CMFB sense, Rf || Cf, wire loads.
* The loop is broken outside the leaf blocks: this deck instantiates the core's three blocks (ota,
* cmfb, vi_pair, as core.spice wires them) and the frontend's network (as frontend.spice), with a probe
* between each OTA output pin and everything it drives (Miller cap and output devices on the OTA side;
* CMFB sense, V-I gate, Rf/Cf, wire load on the other). A probe at core's OUTP/OUTN pins would miss
* the CMFB loop, which closes inside core.
* Probe (each side): a series voltage source VZ and a shunt current source IZ on the load side.
*   voltage run:  Tv = -v(a)/v(b);  current run: Ti = -i_a/i_b;  T = (Tv Ti - 1)/(Tv + Ti + 2)
*   DM: injections of opposite sign on the two sides; CM: the same sign.
* Before measuring, the operating point is checked: output common mode within 50 mV of VCM and
* ICP + ICN (the two ring-mirror inputs) within 16..24 uA; no figure is printed otherwise.
* Crossovers are found on the falling 0 dB crossing; the phase is continuous from 1 Hz.
.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/vi_pair.spice
.include cells/ring_mirror.spice
.param avp=0 avn=0 aip=0 ain=0
VSUP VSUP 0 {vdd}
RSUP VSUP VDDA 1
IREF VDDA IREF 1u
XB VDDA 0 IREF VBP VCM bias
* --- core, its three blocks instantiated here so that the probes sit on the OTA output pins
XOTA VDDA 0 INP INN OPA ONA VCMFB VBP ota
XCMFB VDDA 0 OUTP OUTN VCM VBP VCMFB cmfb
XVI OUTP OUTN SP SN ICP ICN vi_pair
* --- probes: a = OTA side, b = load side
VZP OUTP OPA dc 0 ac {avp}
IZP 0 OUTP dc 0 ac {aip}
VZN OUTN ONA dc 0 ac {avn}
IZN 0 OUTN dc 0 ac {ain}
* --- frontend network (as in frontend.spice)
XRFP OUTN INP 0 sky130_fd_pr__res_high_po w=1 l=1015
XRFN OUTP INN 0 sky130_fd_pr__res_high_po w=1 l=1015
XCFP OUTN INP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN OUTP INN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRDEG SP SN 0 sky130_fd_pr__res_high_po w=1 l=207
XMTP SP VBP STP VDDA sky130_fd_pr__pfet_01v8 w=160 l=8 nf=10 ad=46.40 as=46.40 pd=325.80 ps=325.80
XRTP VDDA STP 0 sky130_fd_pr__res_high_po w=10 l=308
XMTN SN VBP STN VDDA sky130_fd_pr__pfet_01v8 w=160 l=8 nf=10 ad=46.40 as=46.40 pd=325.80 ps=325.80
XRTN VDDA STN 0 sky130_fd_pr__res_high_po w=10 l=308
* estimated wire loads (labelled), as in frontend.spice
CWOP OUTP 0 50f
CWON OUTN 0 50f
CWIP INP 0 50f
CWIN INN 0 50f
CWCP ICP 0 100f
CWCN ICN 0 100f
* --- ring-mirror inputs (real loads), outputs held at the rings' mean node voltage (1.0 V)
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
* --- sensor: Randles cell between INP and INN (no signal current in this bench)
RS INP C1 1k
RCT C1 INN 10meg
CDL C1 INN 100n
.control
set num_threads=1
op
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let isum = i(vmp) + i(vmn)
let ok = (abs(vcm_err) lt 0.05) & (isum gt 16u) & (isum lt 24u)
if ok
  echo "operating point: common mode and ICP+ICN in their windows"
else
  echo "ERROR: operating point out of window, no figure printed"
  print vcm_err isum
  quit 1
end
* ---------- DM: antisymmetric ----------
alterparam avp=1
alterparam avn=-1
alterparam aip=0
alterparam ain=0
reset
ac dec 20 1 100meg
let tv = -v(opa)/v(outp)
* OTA differential gain with its real loads, from the same run; GBW = |A| f at 10 kHz, on the
* single-pole slope (above ~1 MHz the input difference is shunted by the cell's Rs and the ratio
* no longer reads the OTA)
let aota = db((v(opa)-v(ona))/(v(inp)-v(inn)))
meas ac a10k find aota at=10k
let gbw = 1e4*10^(a10k/20)
echo "gbw_hz = $&gbw"
alterparam avp=0
alterparam avn=0
alterparam aip=1
alterparam ain=-1
reset
ac dec 20 1 100meg
let ti = i(vzp)/(1 - i(vzp))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gdm = db(tdm)
let pdm = 180/pi*cph(tdm)
meas ac fc_dm when gdm=0 fall=1
meas ac ph_dm find pdm at=fc_dm
let pm_dm = 180 + ph_dm
* the phase is unwrapped from the low-frequency end, where T is positive real (0 deg)
let pm_dm = pm_dm - 360*floor((pm_dm+180)/360)
echo "fc_dm_hz = $&fc_dm"
echo "pm_dm_deg = $&pm_dm"
* ---------- CM: symmetric ----------
alterparam avp=1
alterparam avn=1
alterparam aip=0
alterparam ain=0
reset
ac dec 20 1 100meg
let tv = -v(opa)/v(outp)
alterparam avp=0
alterparam avn=0
alterparam aip=1
alterparam ain=1
reset
ac dec 20 1 100meg
let ti = i(vzp)/(1 - i(vzp))
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gcm = db(tcm)
let pcm = 180/pi*cph(tcm)
meas ac fc_cm when gcm=0 fall=1
meas ac ph_cm find pcm at=fc_cm
let pm_cm = 180 + ph_cm
let pm_cm = pm_cm - 360*floor((pm_cm+180)/360)
echo "fc_cm_hz = $&fc_cm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
