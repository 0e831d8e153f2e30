* bias: IREF diode, PMOS unit reference VBP and VCM replica
.subckt bias VDDA VSS IREF VBP VCM
* IREF diode (interface, fixed): 1 uA from the bench
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP LEG
* NMOS copy of IREF, 1 uA into the degenerated PMOS unit diode
XMN1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit PMOS diode, W/L = 2: moderate inversion at 1 uA, Vsd,sat ~0.13 V keeps the tails' headroom;
* 128 um^2 a unit keeps the V-I tails' flicker (10 units) near their 6 pA share
XMP1 VBP VBP SP1 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit source resistor, 101 kOhm: 0.1 V at 1 uA
XRP1 VDDA SP1 VSS sky130_fd_pr__res_high_po w=1 l=308
* VCM REPLICA
* one PMOS unit into X: 0.1 uA through the lvt diode, 0.9 uA through RV and the NMOS replica
XMP2 X VBP SP2 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRP2 VDDA SP2 VSS sky130_fd_pr__res_high_po w=1 l=308
* RV: swing + V-I Vsd, 0.42 V at 0.9 uA (res_high_po w=1 l=1420, ~467 kOhm); balances the slow top chain
* against the bottom chain at ss devices with low R
XRV X Y VSS sky130_fd_pr__res_high_po w=1 l=1420
* replica ring-mirror unit: ring_mirror's unit is nfet_01v8_lvt w=80 l=8 with 17.9 kOhm at 3.85 uA
* (15.4 uA / 4); here w=18.7 l=8 (same density at 0.9 uA) and 4.28x the source resistor (w=1 l=233)
XMR Y Y SR VSS sky130_fd_pr__nfet_01v8_lvt w=18.7 l=8 nf=4 ad=5.42 as=5.42 pd=39.72 ps=39.72
XRR SR VSS VSS sky130_fd_pr__res_high_po w=1 l=233
* lvt PMOS diode at the V-I device's density at ~14.6 uA (w=400 l=1 there): w=2.74 l=1 at 0.1 uA,
* body on its source (own n-well) as the V-I devices
XMPV X VCM VCM X sky130_fd_pr__pfet_01v8_lvt w=2.74 l=1 nf=1 ad=0.79 as=0.79 pd=6.06 ps=6.06
* 0.1 uA sink: ten IREF-sized devices in series on IREF, a tenth of the IREF diode's W/L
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
* VCM decoupling: MIM 40 x 40 um (3.2 pF), holds VCM still above ~0.2 MHz, below the CM crossover
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends bias
