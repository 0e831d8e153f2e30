* noise: input-referred noise 0.1 to 10 Hz with the Randles load (.noise, default sparse solver, not KLU)
* Input: the sensor's current source IIN (into INP). Output: the differential current of the two ring
* mirrors' output devices, their drains held at the rings' virtual ground (VG); a current-controlled
* voltage source (1 V/A) turns i(VOP) - i(VON) into the output node NOUT. VG comes from a short transient
* of one ring pair (cco, each ring fed through its own mirror) at this operating point's ICP and ICN,
* averaged over three whole periods of each ring; the pair is then switched off for .noise.
* Printed: in_rms_pa (the whole) and the integrated input-referred share of each block outside the core:
* V-I tails (devices and source resistors), ring mirrors, feedback network (Rf, Rdeg); the rest (the core,
* the bias cell and the Randles cell) is the total less those, since the core's extraction has no device
* names.
* Poly resistor noise: a lone res_high_po (w=1 l=1015, 330 kOhm) driven by a current source gave
* 7.397e-8 V/rtHz flat from 1 to 100 Hz against 4kTR = 7.397e-8 V/rtHz at 27 C: thermal noise is in,
* with no 1/f term (scratch run, tt).
* Before measuring, the operating point is checked: output common mode within 50 mV of VCM and
* ICP + ICN within 16..24 uA; otherwise no figure is printed and the run fails.
.include cells/bias.spice
.include cells/core.spice
.include cells/tia_network.spice
.include cells/frontend.spice
.include cells/ring_mirror.spice
.include cells/ring.spice
.include cells/cco.spice
.csparam vthc={vdd/2}
VSUP VSUP 0 {vdd}
RSUP VSUP VDDA 1
IREF VDDA IREF 1u
XB VDDA 0 IREF VBP VCM bias
XF VDDA 0 INP INN OUTP OUTN ICP ICN VCM VBP frontend
VMP ICP ICPM 0
VMN ICN ICNM 0
XRMP VDDA 0 ICPM IOP ring_mirror
XRMN VDDA 0 ICNM ION ring_mirror
VOP IOP 0 1.0
VON ION 0 1.0
HOUT NOUT 0 poly(2) VOP VON 0 1 -1
* sensor: Iin flows out of the sensor into INP; Randles cell between INP and INN
IIN INN INP dc 0 ac 1
RS INP C1 1k
RCT C1 INN 10meg
CDL C1 INN 100n
* ring pair for VG (measurement only)
IRGP VDDA RGP 10u
IRGN VDDA RGN 10u
XRG VDDA 0 RGP RGN QGP QGN cco
CQGP QGP 0 10f
CQGN QGN 0 10f
.ic v(xrg.xringp.n1)=0 v(xrg.xringp.n2)={vdd} v(xrg.xringn.n1)=0 v(xrg.xringn.n2)={vdd}
.control
set num_threads=1
let vth = vthc
* guards: a measure that did not run leaves these, and the check after the transient stops the run
let ta = -1
let tb = -1
let tc = -1
let td = -1
op
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let isum = i(vmp) + i(vmn)
if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
  echo "ERROR: output common mode or ICP+ICN out of window, no figure printed"
  print vcm_err isum
  quit 1
end
* RING VIRTUAL GROUND
let a = i(vmp)
alter irgp dc = $&a
let a = i(vmn)
alter irgn dc = $&a
save qgp qgn xrg.xringp.vg xrg.xringn.vg
option reltol=1e-3
tran 20n 24u
option reltol=1e-4
meas tran ta when v(qgp)=$&vth rise=2
meas tran tb when v(qgp)=$&vth rise=5
meas tran tc when v(qgn)=$&vth rise=2
meas tran td when v(qgn)=$&vth rise=5
if (ta lt 0) | (tb le ta) | (tc lt 0) | (td le tc)
  echo "ERROR: a ring of the VG pair did not run three periods in 24 us, no figure printed"
  quit 1
end
meas tran vgp avg v(xrg.xringp.vg) from=$&ta to=$&tb
meas tran vgn avg v(xrg.xringn.vg) from=$&tc to=$&td
alter vop dc = $&vgp
alter von dc = $&vgn
* the pair off: no current of its own in the noise run
alter irgp dc = 0
alter irgn dc = 0
delete all
op
let vcm_err = (v(outp)+v(outn))/2 - v(vcm)
let isum = i(vmp) + i(vmn)
if (abs(vcm_err) gt 0.05) | (isum lt 16u) | (isum gt 24u)
  echo "ERROR: output common mode or ICP+ICN out of window at VG, no figure printed"
  quit 1
end
let m = 1000*v(iop)
echo "vg_p_mv = $&m"
let m = 1000*v(ion)
echo "vg_n_mv = $&m"
noise v(nout) iin dec 20 0.1 10 1
* the integrated plot is current, the spectra the one before (plot numbers follow the transient above)
let in_rms_pa = 1e12*inoise_total
echo "in_rms_pa = $&in_rms_pa"
* groups outside the core, by instance name; the core's devices carry no names in its extraction
let known2 = 0
let s2 = 0
let s2 = s2 + inoise_total.m.xf.xnet.xmtp.msky130_fd_pr__pfet_01v8^2
let s2 = s2 + inoise_total.m.xf.xnet.xmtn.msky130_fd_pr__pfet_01v8^2
let s2 = s2 + inoise_total_r.xf.xnet.xrtp.rbody^2
let s2 = s2 + inoise_total_r.xf.xnet.xrtp.rhead^2
let s2 = s2 + inoise_total_r.xf.xnet.xrtn.rbody^2
let s2 = s2 + inoise_total_r.xf.xnet.xrtn.rhead^2
let known2 = known2 + s2
let g = 1e12*sqrt(s2)
echo "in_tails_pa = $&g"
let s2 = 0
let s2 = s2 + inoise_total.m.xrmp.xmi1.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmp.xmi2.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmp.xmi3.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmp.xmi4.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmp.xmo.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmn.xmi1.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmn.xmi2.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmn.xmi3.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmn.xmi4.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total.m.xrmn.xmo.msky130_fd_pr__nfet_01v8_lvt^2
let s2 = s2 + inoise_total_r.xrmp.xri1.rbody^2
let s2 = s2 + inoise_total_r.xrmp.xri1.rhead^2
let s2 = s2 + inoise_total_r.xrmp.xri2.rbody^2
let s2 = s2 + inoise_total_r.xrmp.xri2.rhead^2
let s2 = s2 + inoise_total_r.xrmp.xri3.rbody^2
let s2 = s2 + inoise_total_r.xrmp.xri3.rhead^2
let s2 = s2 + inoise_total_r.xrmp.xri4.rbody^2
let s2 = s2 + inoise_total_r.xrmp.xri4.rhead^2
let s2 = s2 + inoise_total_r.xrmp.xro.rbody^2
let s2 = s2 + inoise_total_r.xrmp.xro.rhead^2
let s2 = s2 + inoise_total_r.xrmn.xri1.rbody^2
let s2 = s2 + inoise_total_r.xrmn.xri1.rhead^2
let s2 = s2 + inoise_total_r.xrmn.xri2.rbody^2
let s2 = s2 + inoise_total_r.xrmn.xri2.rhead^2
let s2 = s2 + inoise_total_r.xrmn.xri3.rbody^2
let s2 = s2 + inoise_total_r.xrmn.xri3.rhead^2
let s2 = s2 + inoise_total_r.xrmn.xri4.rbody^2
let s2 = s2 + inoise_total_r.xrmn.xri4.rhead^2
let s2 = s2 + inoise_total_r.xrmn.xro.rbody^2
let s2 = s2 + inoise_total_r.xrmn.xro.rhead^2
let known2 = known2 + s2
let g = 1e12*sqrt(s2)
echo "in_mirrors_pa = $&g"
let s2 = 0
let s2 = s2 + inoise_total_r.xf.xnet.xrfp.rbody^2
let s2 = s2 + inoise_total_r.xf.xnet.xrfp.rhead^2
let s2 = s2 + inoise_total_r.xf.xnet.xrfn.rbody^2
let s2 = s2 + inoise_total_r.xf.xnet.xrfn.rhead^2
let s2 = s2 + inoise_total_r.xf.xnet.xrdeg.rbody^2
let s2 = s2 + inoise_total_r.xf.xnet.xrdeg.rhead^2
let known2 = known2 + s2
let g = 1e12*sqrt(s2)
echo "in_network_pa = $&g"
* the rest: the core (OTA, CMFB, V-I pair) with the bias cell and the Randles cell
let g = 1e12*sqrt(max(inoise_total^2 - known2, 0))
echo "in_core_rest_pa = $&g"
setplot previous
set spectra = $curplot
let h = onoise_spectrum/inoise_spectrum
let h1 = h[20]
let f1 = frequency[20]
echo "at_hz = $&f1"
echo "gain_1hz_a_per_a = $&h1"
* DATASHEET CURVE
* One "curve noise F DENSITY" line a point (Hz, A/rtHz), never "name = value", which is read as a figure.
* The loop runs in a plot of its own: in the spectra plot, among every device's spectra, a point costs about
* 30 times as much.
setplot new
let fq = {$spectra}.frequency
let dn = {$spectra}.inoise_spectrum
let point = 0
while point lt length(fq)
  let fp = fq[point]
  let np = dn[point]
  echo "curve noise $&fp $&np"
  let point = point + 1
end
.endc
.end
