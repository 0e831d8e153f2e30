* ota: fully differential two-stage Miller OTA, lvt PMOS input pair
.subckt ota VDDA VSS INP INN OUTP OUTN VLG VBP
* input tail: 4 PMOS units (4 uA)
XMT CS VBP ST VDDA sky130_fd_pr__pfet_01v8 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32
XRT VDDA ST VSS sky130_fd_pr__res_high_po w=4 l=308
* input pair: lvt w=400 l=2 (20 fingers), 2 uA each: weak inversion, gm ~45 uS, 800 um^2 a device for
* flicker (~0.55 uV/rtHz at 1 Hz differential) and Vos; body on the common source (one n-well)
XM1 A1 INP CS CS sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XM2 A2 INN CS CS sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20 ad=116 as=116 pd=811.6 ps=811.6
* keep-alive: one PMOS unit (1 uA) into each first-stage node
XMK1 A1 VBP SK1 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRK1 VDDA SK1 VSS sky130_fd_pr__res_high_po w=1 l=308
XMK2 A2 VBP SK2 VDDA sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRK2 VDDA SK2 VSS sky130_fd_pr__res_high_po w=1 l=308
* first-stage loads, 3 uA each: 6 fingers of the cmfb diode's finger (ratio 3), W/L = 1.5 for
* Vds,sat well under A1, A2 (~0.45 V); 33 kOhm (0.1 V) source resistors cut their flicker.
* l=6 (54 um^2 a device): their gates load VCMFB, whose pole sets the CM margin, so they are kept
* small; their flicker is then about 8 pA rms of the input noise at tt
XML1 A1 VLG SL1 VSS sky130_fd_pr__nfet_01v8 w=9 l=6 nf=6 ad=2.61 as=2.61 pd=21.48 ps=21.48
XRL1 SL1 VSS VSS sky130_fd_pr__res_high_po w=1 l=102
XML2 A2 VLG SL2 VSS sky130_fd_pr__nfet_01v8 w=9 l=6 nf=6 ad=2.61 as=2.61 pd=21.48 ps=21.48
XRL2 SL2 VSS VSS sky130_fd_pr__res_high_po w=1 l=102
* output stage: nfet w=30 l=1 (6 fingers) in weak inversion at 3 uA: Vds,sat ~0.06 V leaves room for
* VCM - 0.22 V at slow (the architecture, section Levels, OTA output stage); gm2 ~70 uS
XMN2P OUTP A1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XMN2N OUTN A2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
* output-stage sources: 3 PMOS units (3 uA) each
XMP2P OUTP VBP SOP VDDA sky130_fd_pr__pfet_01v8 w=48 l=8 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
XRP2P VDDA SOP VSS sky130_fd_pr__res_high_po w=3 l=308
XMP2N OUTN VBP SON VDDA sky130_fd_pr__pfet_01v8 w=48 l=8 nf=3 ad=13.92 as=13.92 pd=97.74 ps=97.74
XRP2N VDDA SON VSS sky130_fd_pr__res_high_po w=3 l=308
* Miller compensation: MIM 37 x 37 um (2.7 pF): GBW = gm1/(2 pi Cc) ~3 MHz; nulling resistor
* ~20 kOhm ~ 1/gm2 (w=0.5 l=31) moves the right-half-plane zero out of the CM loop's band
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XRZP A1 ZP VSS sky130_fd_pr__res_high_po w=0.5 l=31
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XRZN A2 ZN VSS sky130_fd_pr__res_high_po w=0.5 l=31
.ends ota
