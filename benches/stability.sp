* stability: DM and CM loop gain of the TIA by Middlebrook's double injection, with the Randles load
* Both loops are broken at the drawn core's edge, so the bench runs on its extraction as on its schematic.
* DM: a probe between each core output (OUTP, OUTN) and the feedback network, the only path back to the
* inputs; injections of opposite sign. CM: one probe between the core's CMFB output (VCMFB) and its load
* gates (VLG), which frontend joins.
* Probe: a series voltage source VZ and a shunt current source IZ on the load side.
*   voltage run:  Tv = -v(a)/v(b);  current run: Ti = -i_a/i_b;  T = (Tv Ti - 1)/(Tv + Ti + 2)
* Load: the V-I stage with its Rdeg, tails and the real ring-mirror inputs, the CMFB sense, Rf || Cf.
* Before measuring, the operating point is checked: output common mode within 50 mV of VCM and
* ICP + ICN (the two ring-mirror inputs) within 16..24 uA; no figure is printed otherwise.
* Crossovers are found on the falling 0 dB crossing; the phase is continuous from 1 Hz.
.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/vi_pair.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/ring_mirror.spice
.param avp=0 avn=0 aip=0 ain=0 avc=0 aic=0 istep=0
VSUP VSUP 0 {vdd}
RSUP VSUP VDDA 1
IREF VDDA IREF 1u
XB VDDA 0 IREF VBP VCM bias
XCORE VDDA 0 INP INN OPA ONA SP SN ICP ICN VCM VBP VCMA VLG core
* CM step: istep into each core output at 1 us (0 in the AC runs)
ISTP 0 OPA dc 0 pwl(0 0 1u 0 1.01u {istep})
ISTN 0 ONA dc 0 pwl(0 0 1u 0 1.01u {istep})
XNET VDDA 0 INP INN OUTP OUTN SP SN VBP tia_network
* DM probes: a = core side, b = network side
VZP OUTP OPA dc 0 ac {avp}
IZP 0 OUTP dc 0 ac {aip}
VZN OUTN ONA dc 0 ac {avn}
IZN 0 OUTN dc 0 ac {ain}
* CM probe: a = CMFB output, b = load gates
VZC VLG VCMA dc 0 ac {avc}
IZC 0 VLG dc 0 ac {aic}
* the join's estimated wire load, as in frontend
CWCM VLG 0 50f
* ring-mirror inputs (real loads), outputs held at the rings' mean node voltage (1.0 V)
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
* sensor: Randles cell between INP and INN (no signal current in this bench)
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
* DATASHEET CURVE
* Every other point (81 of 161), one "curve dm F GAIN_DB PHASE_DEG" line each, never "name = value",
* which is read as a figure. The loop runs in a plot of its own: in an ac plot, among every node's
* vectors, a point costs about 40 times as much.
setplot new
let fq = real(ac2.frequency)
let gain = ac2.gdm
let phase = ac2.pdm
let point = 0
while point lt length(fq)
  let fp = fq[point]
  let gp = gain[point]
  let pp = phase[point]
  echo "curve dm $&fp $&gp $&pp"
  let point = point + 2
end
* ---------- CM: at the CMFB output ----------
alterparam avp=0
alterparam avn=0
alterparam aip=0
alterparam ain=0
alterparam avc=1
alterparam aic=0
reset
ac dec 20 1 100meg
let tv = -v(vcma)/v(vlg)
alterparam avc=0
alterparam aic=1
reset
ac dec 20 1 100meg
let ti = i(vzc)/(1 - i(vzc))
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gcm = db(tcm)
let pcm = 180/pi*cph(tcm)
meas ac fc_cm when gcm=0 fall=1
meas ac ph_cm find pcm at=fc_cm
let pm_cm = 180 + ph_cm
let pm_cm = pm_cm - 360*floor((pm_cm+180)/360)
echo "fc_cm_hz = $&fc_cm"
echo "pm_cm_deg = $&pm_cm"
* DATASHEET CURVE
setplot new
let fq = real(ac4.frequency)
let gain = ac4.gcm
let phase = ac4.pcm
let point = 0
while point lt length(fq)
  let fp = fq[point]
  let gp = gain[point]
  let pp = phase[point]
  echo "curve cm $&fp $&gp $&pp"
  let point = point + 2
end
* ---------- CM step: 100 nA into each output, the loops closed ----------
* The output common mode jumps and the CMFB loop pulls it back. Printed: the peak excursion, the swing
* past the final value after the peak in % of that excursion, and the time from the step until the
* output common mode stays within 1 % of the excursion of its final value.
alterparam aic=0
alterparam istep=100n
reset
save outp outn
tran 5n 11u 0 5n
let vo = (v(outp) + v(outn))/2
meas tran vo_final find vo at=11u
meas tran vo_peak max vo from=1u to=11u
meas tran vo_least min vo from=1u to=11u
let excursion = vo_peak - vo_final
if excursion gt 0.1m
  let cm_step_peak_mv = 1000*excursion
  let cm_step_overshoot_pct = 100*(vo_final - vo_least)/excursion
  let away = abs(vo - vo_final) gt 0.01*excursion
  let cm_step_settle_us = 1e6*(vecmax(time*away) - 1u)
  echo "cm_step_peak_mv = $&cm_step_peak_mv"
  echo "cm_step_overshoot_pct = $&cm_step_overshoot_pct"
  echo "cm_step_settle_us = $&cm_step_settle_us"
else
  echo "ERROR: the output common mode moved by $&excursion V for the step, no step figure"
  quit 1
end
.endc
.end
