* ring: one current-controlled ring oscillator of the pseudo-differential CCO.
*
* ICTRL (the V-I drain plus the trim DAC's share) enters the 4:1 ring_mirror; its output IR = ICTRL/4
* (about 2.65 uA idle, 1.4..4 uA over the input range) is the diode current of a PMOS mirror of identical
* units (four units in the diode, a unit carries IR/4). From that mirror:
*   - every ring stage is starved on both sides by 2 units (IS = IR/2): a PMOS unit pair on top and an
*     NMOS unit pair below, whose gate NB comes from a 1-unit PMOS copy into a 1-unit NMOS diode;
*   - a starved first buffer (1 unit each side) squares the slow ring edges with its crowbar current
*     capped at IR/4, then two plain inverters give a rail-to-rail OUT for a digital input (~10 fF + wire).
* Frequency: each edge charges C to about VDDA/2 at IS, so f = IS / (N C VDDA) with N = 3, i.e.
* f = IR / (2 N C VDDA): Kcco ~ 0.27 MHz/uA needs C ~ 0.33 pF a stage at 1.8 V (MIM plus devices).
* Noise: the starving currents set the frequency as directly as the ring_mirror does. This first cut has
* undegenerated units (pfet w=4 l=8, nfet w=2 l=8); scratch .noise of the starving pairs (0.1..10 Hz, IR 2.65
* uA) gives relative noise of about 5e-5 (top) and 1.5e-4 (bottom), several times the ring_mirror's 1.4e-5:
* an open item (see the design notes). Degenerated long-L units do not fit the four-device stack at 1.62 V.
* Supply current of one ring: IR (mirror diode) + IR/4 (NB branch) + IS (ring, one edge at a time)
* + <= IR/4 (first-buffer crowbar), about 2 IR = 5.5 uA idle; two rings ~11 uA (budget 10, see report).
.subckt ring VDDA VSS ICTRL OUT
* 4:1 NMOS divider from the V-I drain (cells/ring_mirror.spice)
XMIR VDDA VSS ICTRL PB ring_mirror
* PMOS unit: pfet_01v8 W=4 L=8 (32 um^2; long L for output resistance and lower flicker; at 0.66 uA
* its Vsg leaves PB, the ring_mirror output's drain, about 0.3 V at slow and 0.7 V at tt).
* PMOS mirror diode: 4 units.
XMPD1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NB branch: one PMOS unit (IR/4) into one NMOS diode unit. NMOS unit: nfet_01v8 W=2 L=8 (long L for
* matching and output resistance; the same unit below every stage and in the first buffer).
XMPB NBD PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- stage 1: N3 -> N1 ----
* top starving: two PMOS units in parallel (IS = IR/2)
XMP1A T1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1B T1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switches: small, their on-resistance is negligible against the starving devices
XMS1P N1 N3 T1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N N1 N3 B1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bottom starving: two NMOS units (IS = IR/2)
XMN1A B1 NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B B1 NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage load: MIM 13 x 13 um (~0.34 pF) sets Kcco with the device capacitance
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* ---- stage 2: N1 -> N2 ----
XMP2A T2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B T2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P N2 N1 T2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N N2 N1 B2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2A B2 NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B B2 NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* ---- stage 3: N2 -> N3 ----
XMP3A T3 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3B T3 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3P N3 N2 T3 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3N N3 N2 B3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3A B3 NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3B B3 NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* ---- starved first buffer (crowbar capped at one unit, IR/4) ----
XMB1T TB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1P Q1 N3 TB VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N Q1 N3 BB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1B BB NBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- plain inverters: Q1 edges are ~30 ns, so their crowbar is short; the last drives OUT ----
XMB2P Q2 Q1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2N Q2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3P OUT Q2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3N OUT Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring
