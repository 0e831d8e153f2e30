* ring: one current-fed ring oscillator of the pseudo-differential CCO, with its level-shifting buffer.
*
* ICTRL (the V-I drain plus the trim DAC's share) enters the 4:1 ring_mirror; its output IR = ICTRL/4
* (about 2.65 uA idle, 1.4..4 uA over the input range) sinks the ring's whole current from a virtual
* ground rail VG. There is no current copy inside the ring: the ring_mirror (degenerated, 640 um^2 units,
* 0.165 % pair sigma) is the only device that sets the current. The three inverters sit between VDDA and
* VG; VG settles where the ring's mean current equals IR, so each period moves the charge
* N C (VDDA - VG) through the ring:  f = IR / (N C Vsw),  Vsw = VDDA - V(VG), N = 3.
* Vsw is set by the inverter devices' thresholds (about 1.0 V at tt, 1.1 V at slow, 0.9 V at fast; it does
* not follow VDDA), and both rings share it and C, so the logic's ratio (dP - dN)/(dP + dN) divides out its
* spread with corner, supply and temperature; only the P-N difference of Vsw is an offset (sizes below).
* Vsw rises a little with IR (about 60 mV over 1.4..3.9 uA at tt): f ~ IR^0.91, an even-order term that the
* ratio compresses.
* Scratch runs of this ring alone (ICTRL from a bench current, no mismatch, 10 fF on OUT; f at
* ICTRL = 5.6 / 10.6 / 15.6 uA, i.e. IR = 1.4 / 2.65 / 3.9 uA):
*   tt    0.41 / 0.72 / 1.03 MHz, mean V(VG) 0.87..0.81 V
*   slow  0.31 / 0.57 / 0.82 MHz, mean V(VG) 0.56..0.51 V (lowest ripple point 0.39 V: the ring_mirror
*         output still has about 0.3 V of drain-source voltage above its source resistor)
*   fast  0.53 / 0.92 MHz at IR = 1.4 / 2.65 uA, 1.37 MHz at IR = 4.15 uA: under the 2 MHz limit
* Supply current of one ring besides ICTRL: IR + about 0.2 uA (buffer), 2.9 uA idle at tt.
* Start: a three-stage ring has no stable DC point. Without any .ic it leaves its operating point by
* itself (scratch run at tt, idle: first OUT edge at 1.8 us). The benches' .ic kick (n1 = 0, n2 = VDDA)
* pulls VG to 0 at t = 0, yet the first whole period after it is within 0.03 % of the steady period (scratch
* run at tt, idle), because the big first edges recharge VG through the inverters at once.
* Low-frequency noise (estimate, scratch runs at tt): f moves with the inverters' thresholds through Vsw;
* a 20 mV gate shift on one device moves f by 0.54 % (PMOS) and 0.17 % (NMOS), i.e. 0.27 and 0.083 per V.
* Gate-referred flicker, 0.1..10 Hz, .noise of one diode-connected device at 0.3..3 uA: 12..15 uV (pfet
* W=8 L=0.5), 24..26 uV (nfet W=4 L=0.5). Six independent devices a ring: 7.8e-6 relative a ring,
* 1.1e-5 for the P-N difference, i.e. about 7 pA rms at the input (IT/2k = 0.625 uA a unit). The
* ring_mirror's own noise (the only current that sets f) is in the noise bench.
.subckt ring VDDA VSS ICTRL OUT
* 4:1 degenerated NMOS divider from the V-I drain (cells/ring_mirror.spice): its output is VG.
XMIR VDDA VSS ICTRL VG ring_mirror
* VG decoupling: MIM 40 x 40 um (~3.2 pF, ~2.8 x a stage's C) to VDDA, so Vsw holds against supply ripple
* and the edges' charge (C Vsw) ripples VG by about 0.2 V peak to peak; the ripple is periodic and does not
* change the charge balance that sets f.
XCVG VDDA VG sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* Inverter devices: nfet W=4 L=0.5, pfet W=8 L=0.5. Wide enough that Vsw stays near Vtn + |Vtp| (keeps
* V(VG) >= ~0.5 V at slow for the ring_mirror output); 2 and 4 um^2 gates (Avt taken as ~5 mV um: ~3.5 and
* ~2.5 mV sigma a device) so the P-N difference of Vsw is a few mV of ~1 V; their gate capacitance
* (~50 fF on a node) is small against the MIM, so C is set by the MIM.
* ---- stage 1: N3 -> N1 ----
XMP1 N1 N3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 N1 N3 VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage load: MIM 24 x 24 um (~1.15 pF) sets Kcco: f0 ~0.72 MHz at IR = 2.65 uA with Vsw ~1.0 V
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* ---- stage 2: N1 -> N2 ----
XMP2 N2 N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 N2 N1 VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* ---- stage 3: N2 -> N3 ----
XMP3 N3 N2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 N3 N2 VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* ---- level shift: N3 swings VG..VDDA; Q1 swings VSS..VDDA ----
* PMOS referenced to VDDA, the same device as a ring PMOS: fully on when N3 = VG (Vsg = Vsw, the ring's own
* drive), off when N3 = VDDA. Its load is a small lvt NMOS sink on the ring_mirror gate (ICTRL): W=1 L=8
* (no source resistor), ~0.2 uA at idle, which caps the stage's crowbar current and pulls Q1 low in
* ~10..40 ns. This sink sets no frequency: it only delays each edge by the same amount.
XMBP Q1 N3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN Q1 ICTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- plain inverters: L=0.5 in the first keeps its crowbar small on Q1's slow falling edge; the last
* drives OUT (~10 fF + wire) ----
XMB2P Q2 Q1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2N Q2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3P OUT Q2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3N OUT Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring
