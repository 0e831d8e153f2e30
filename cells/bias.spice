* bias: IREF reference diode, the PMOS unit reference VBP, and the VCM replica of the bottom chain.
*
* PMOS current unit (the reference of every VBP-gated source in the front end):
*   sky130_fd_pr__pfet_01v8 w=16 l=8 (one finger), source through res_high_po w=1 l=308 (about 101 kOhm)
*   to VDDA, gate on VBP: 1.0 uA (IREF ratio, NMOS w=2 l=4 sink below the diode). The 0.1 V across the
*   source resistor sets the unit current by a poly ratio and halves the PMOS threshold-mismatch term.
*   A source of N units is one device w=16N l=8 nf=N and one resistor w=N l=308 (same squares, N times
*   the width; w >= 1 um, where the sheet resistance no longer depends on width), so units match by area.
*
* VCM replica (the architecture, section Levels, bottom chain):
*   node X = V(replica ring-mirror unit at the ring mirror's current density at ICTRL = 15.4 uA) + I*RV,
*   VCM  = X - Vsg(lvt PMOS diode at the V-I device's density at its largest current, ~14.6 uA).
*   So V(ICTRL, max) <= VCM - swing + Vsg,VI - Vsd,VI holds with Vsd,VI = I*RV - 0.22 V (swing).
*   I*RV = 0.38 V: 0.22 V swing + 0.16 V for the V-I device's Vsd above its Vsd,sat (which the
*   replica's Vsg, taken in moderate inversion, already exceeds). Chosen to balance the slow top
*   chain (CMFB tail) against the fast, 1.62 V bottom chain (benches/levels.sp).
*   The lvt diode runs at a tenth of the replica's current, so VCM's mismatch is about one unit's error
*   times 0.38 V plus the lvt diode's own Vt mismatch.
*   Runs (benches/levels.sp, schematic): VCM = 0.395 / 0.531 / 0.631 V at slow / tt / fast (0.414 V slow
*   at 1.98 V, 0.620 V fast at 1.62 V); VCM moved by -25..+4 mV over 5 mismatch seeds at slow and fast.
*   Every headroom margin >= 124 mV at the three corners and both crossings, >= 105 mV over those seeds.
* No self-biased loop: every current here is a ratio of the bench's IREF.
.subckt bias VDDA VSS IREF VBP VCM
* IREF diode (interface, fixed): 1 uA from the bench
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- VBP leg: NMOS copy of IREF (1 uA) pulls on the degenerated PMOS unit diode
XMN1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit PMOS diode, W/L = 2: moderate inversion at 1 uA, Vsd,sat ~0.13 V keeps the tails' headroom;
* 128 um^2 a unit keeps the V-I tails' flicker (10 units) near their 6 pA share
XMP1 VBP VBP SP1 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit source resistor, 101 kOhm: 0.1 V at 1 uA
XRP1 VDDA SP1 VSS sky130_fd_pr__res_high_po w=1 l=308
* --- VCM replica: one PMOS unit (1 uA) into X; 0.1 uA leaves through the lvt diode, 0.9 uA through RV
* and the NMOS replica. The lvt branch is a tenth of the current so that I*RV carries about one unit's
* error (a 2:1 split made I*RV the difference of two currents and moved VCM by ~35 mV in mismatch runs
* at slow).
XMP2 X VBP SP2 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRP2 VDDA SP2 VSS sky130_fd_pr__res_high_po w=1 l=308
* RV: swing + V-I Vsd, 0.38 V at 0.9 uA (res_high_po w=1 l=1284, ~422 kOhm)
XRV X Y VSS sky130_fd_pr__res_high_po w=1 l=1284
* replica ring-mirror unit: ring_mirror's unit is nfet_01v8_lvt w=80 l=8 with 17.9 kOhm at 3.85 uA
* (15.4 uA / 4); here w=18.7 l=8 (same density at 0.9 uA) and 4.28x the source resistor (w=1 l=233)
XMR Y Y SR VSS sky130_fd_pr__nfet_01v8_lvt w=18.7 l=8 nf=4 ad=5.42 as=5.42 pd=39.72 ps=39.72
XRR SR VSS VSS sky130_fd_pr__res_high_po w=1 l=233
* lvt PMOS diode at the V-I device's density at ~14.6 uA (w=400 l=1 there): w=2.74 l=1 at 0.1 uA,
* body on its source (own n-well) as the V-I devices
XMPV X VCM VCM X sky130_fd_pr__pfet_01v8_lvt w=2.74 l=1 nf=1 ad=0.79 as=0.79 pd=6.06 ps=6.06
* 0.1 uA sink below the lvt diode: ten IREF-sized devices (w=2 l=4) in series on IREF, a W/L of 1/10
* of the IREF diode's from repeated unit devices
XMS1 VCM IREF S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 S1 IREF S2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 S2 IREF S3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 S3 IREF S4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 S4 IREF S5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 S5 IREF S6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 S6 IREF S7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8 S7 IREF S8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS9 S8 IREF S9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS10 S9 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCM decoupling: MIM 40 x 40 um (3.2 pF). The lvt diode at 0.1 uA leaves VCM at ~0.3 MOhm; the CMFB
* pair's gate capacitance would couple the CM loop's signal into it (3 deg of CM margin at fast).
* 3.2 pF holds VCM still above ~0.2 MHz, below the CM crossover.
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends bias
