* cmfb: output common-mode feedback of the OTA
.subckt cmfb VDDA VSS OUTP OUTN VCM VBP VCMFB
* sense resistors: res_high_po w=0.35 l=3560, 3.5 MOhm each (over 10 Rf)
XRS1 OUTP VCMS VSS sky130_fd_pr__res_high_po w=0.35 l=3560
XRS2 OUTN VCMS VSS sky130_fd_pr__res_high_po w=0.35 l=3560
* sense bypass: MIM 10 x 10 um, 0.2 pF each, flat sense past the CM crossover
XCS1 OUTP VCMS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCS2 OUTN VCMS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* tail: two PMOS units (2 uA, see bias)
XMT CT VBP STC VDDA sky130_fd_pr__pfet_01v8 w=32 l=8 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XRT VDDA STC VSS sky130_fd_pr__res_high_po w=2 l=308
* degeneration: 35 kOhm each (w=1 l=106), 35 mV at 1 uA: 40 mV less than the first cut's 75 kOhm widens
* the headroom window on the top side; it raises the error pair's Gm by about 1.6 x
XRE1 CT E1 VSS sky130_fd_pr__res_high_po w=1 l=106
XRE2 CT E2 VSS sky130_fd_pr__res_high_po w=1 l=106
* error pair: lvt w=8 l=4, 1 uA each: strong enough inversion that its Vsg keeps the drain (the diode,
* ~0.8 V) 150 mV below saturation at fast; body on CT (one n-well)
XMC1 VCMFB VCMS E1 CT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 DR VCM E2 CT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode: 1/3 of an OTA load (nfet w=4 l=8, 2 fingers of 2 um, against 6 fingers; source resistor
* 3 x 33 kOhm), 1 uA
XMD VCMFB VCMFB SD VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRD SD VSS VSS sky130_fd_pr__res_high_po w=1 l=306
* dummy diode on the VCM side: same drain voltage for both error devices (no DIBL offset)
XMDR DR DR SDR VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRDR SDR VSS VSS sky130_fd_pr__res_high_po w=1 l=306
.ends cmfb
