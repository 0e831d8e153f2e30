* ring: current-fed three-stage ring oscillator with its level-shifting buffer
.subckt ring VDDA VSS ICTRL OUT
* 4:1 ring mirror: its output sinks the ring's whole current from VG
XMIR VDDA VSS ICTRL VG ring_mirror
* VG decoupling: MIM 40 x 40 um (~3.2 pF, ~2.8 x a stage's C) to VDDA, ~0.2 V ripple on VG
XCVG VDDA VG sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* inverters nfet W=4 L=0.5, pfet W=8 L=0.5: Vsw near Vtn + |Vtp| (V(VG) >= ~0.5 V at slow);
* 2 and 4 um^2 gates keep the P-N difference of Vsw to a few mV
* STAGE 1: N3 -> N1
XMP1 N1 N3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 N1 N3 VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage load: MIM 24 x 24 um (~1.15 pF) sets Kcco: f0 ~0.72 MHz at IR = 2.65 uA with Vsw ~1.0 V
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* STAGE 2: N1 -> N2
XMP2 N2 N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 N2 N1 VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* STAGE 3: N2 -> N3
XMP3 N3 N2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 N3 N2 VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* LEVEL SHIFT: N3 swings VG..VDDA, Q1 swings VSS..VDDA
* PMOS the same as a ring PMOS; lvt NMOS sink W=1 L=8 on ICTRL (~0.2 uA idle) caps the crowbar current.
* The sink delays every edge alike, so it sets no frequency.
XMBP Q1 N3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN Q1 ICTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* BUFFERS
* L=0.5 keeps the crowbar small on Q1's slow falling edge
XMB2P Q2 Q1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2N Q2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives OUT (~10 fF + wire)
XMB3P OUT Q2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3N OUT Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring
