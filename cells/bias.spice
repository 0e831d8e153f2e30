* bias: IREF diode, PMOS unit reference VBP and VCM centred in the headroom window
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

* NMOS SINK REFERENCE
* a PMOS unit into a W/L = 1 NMOS diode: the replicas' sinks copy the PMOS units, not IREF, so a shift of
* VBP moves a sink and the unit it balances alike; 256 um^2 for matching, Vds,sat ~0.1 V at 1 uA
XRP5 VDDA SP5 VSS sky130_fd_pr__res_high_po w=1 l=308
XMP5 NB VBP SP5 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CEILING: REPLICA OF THE CMFB TAIL LINE
* a PMOS unit scaled to 5/4 (w=20, 4/5 of the source resistor) on VBP carries 1 uA at 0.8 of its
* saturated current, so its Vsd sits just under Vds,sat (XMCD takes the rest off); the 20 mV that its
* smaller source resistor does not drop goes into the degeneration replica (35 + 20 kOhm)
XRC VDDA SC VSS sky130_fd_pr__res_high_po w=1 l=246
XMC CT VBP SC VDDA sky130_fd_pr__pfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRCD CT EC VSS sky130_fd_pr__res_high_po w=1 l=168
* CMFB error device: lvt w=8 l=4 at 1 uA as in cmfb, body on the tail node as there
XMCP CM CM EC CT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRCL CM CL VSS sky130_fd_pr__res_high_po w=1 l=91
* sinks: 1 uA for the chain and 0.25 uA for XMCD's current
XMCS CL NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCQ CL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quarter PMOS unit (W/4, 4R): 0.25 uA
XRU VDDA SU VSS sky130_fd_pr__res_high_po w=1 l=1232
XMU CU VBP SU VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level shift: the follower's device at 1/5 of its density, so that P = CL - n Ut ln 5 (~50 mV at 27 C),
* the part of Vds,sat that XMC does not drop
XMCD CU CU CL CL sky130_fd_pr__nfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* ceiling follower: lvt w=40 l=4 at 1 uA (weak inversion, low Vgs)
XMFC VDDA CU P P sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFCT P NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FLOOR 1: REPLICA OF THE V-I DRAIN LINE
* one PMOS unit into X: 0.1 uA through the lvt V-I replica, 0.9 uA down the chain
XRP2 VDDA SP2 VSS sky130_fd_pr__res_high_po w=1 l=308
XMP2 X VBP SP2 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* level shift for the max follower: its device at its density (0.9 uA)
XMNV X X XV XV sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* swing and the V-I device's Vds,sat: the only poly drop of the line, so it follows Rf
XRV XV Y VSS sky130_fd_pr__res_high_po w=1 l=490
* replica ring-mirror unit at the largest input, 15.4 uA from the V-I stage and 1.2 uA from the DAC at
* an end code (4.15 uA a unit of ring_mirror, nfet_01v8_lvt w=80 l=8 with 17.9 kOhm): here w=17.3 l=8, the
* same density at 0.9 uA, and 4.6x the source resistor (w=1 l=250)
XMR Y Y SR VSS sky130_fd_pr__nfet_01v8_lvt w=17.3 l=8 nf=4 ad=5.017 as=5.017 pd=36.92 ps=36.92
XRR SR VSS VSS sky130_fd_pr__res_high_po w=1 l=250
* lvt PMOS diode at the V-I device's density at 16.6 uA (w=400 l=1 there): w=2.41 l=1 at 0.1 uA,
* body on its source (own n-well) as the V-I devices
XMPV GA GA X X sky130_fd_pr__pfet_01v8_lvt w=2.41 l=1 nf=1 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
* 0.1 uA sink: a tenth of the sink reference XMNB
XMVS GA NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=16 nf=1 ad=0.464 as=0.464 pd=4.18 ps=4.18

* FLOOR 2: REPLICA OF THE OTA OUTPUT NMOS LINE
XRP4 VDDA SP4 VSS sky130_fd_pr__res_high_po w=1 l=308
XMP4 GB VBP SP4 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* level shift at 4 x the follower's density: n Ut ln 4 stands for the output device's Vds,sat
XMNO GB GB ZO ZO sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* swing: 1 uA x 200 kOhm
XRO ZO VSS VSS sky130_fd_pr__res_high_po w=1 l=564

* FLOOR MAXIMUM: two lvt followers on one 1 uA tail, the higher gate wins
XMFA VDDA GA F F sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFB VDDA GB F F sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFT F NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* MIDPOINT
* two matched 1 MOhm halves: at most 0.5 uA between the followers at a 1 V window, under their 1 uA tails
XRM1 P VCM VSS sky130_fd_pr__res_high_po w=0.5 l=1500
XRM2 VCM F VSS sky130_fd_pr__res_high_po w=0.5 l=1500
* VCM decoupling: MIM 40 x 40 um (3.2 pF), holds VCM still above ~0.2 MHz, below the CM crossover
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends bias
