* cmfb: output common-mode feedback of the OTA
.subckt cmfb VDDA VSS OUTP OUTN VCM VBP VCMFB
* sense resistors: 3.5 MOhm each (over 10 Rf), the fixed-width res_high_po_0p35 (1112 Ohm/um) that
* the drawn 0.35 um poly extracts as: 40 segments of 78.13 um, l adds 21 um of body for the 39 heads
* beyond one (590 Ohm each)
XRS1 OUTP VCMS VSS sky130_fd_pr__res_high_po_0p35 l=3146
XRS2 OUTN VCMS VSS sky130_fd_pr__res_high_po_0p35 l=3146
* sense bypass: MIM 15 x 15 um, 0.45 pF each: against the error device's gate (~0.3 pF) the sense
* stays at 0.75 of the output common mode past the CM crossover (0.57 with 10 x 10 um)
XCS1 OUTP VCMS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCS2 OUTN VCMS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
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
* diode: 1/3 of an OTA load (nfet w=3 l=6, 2 fingers of 1.5 um, against 6 fingers; source resistor
* 3 x 33 kOhm), 1 uA
XMD VCMFB VCMFB SD VSS sky130_fd_pr__nfet_01v8 w=3 l=6 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XRD SD VSS VSS sky130_fd_pr__res_high_po w=1 l=306
* dummy diode on the VCM side: same drain voltage for both error devices (no DIBL offset)
XMDR DR DR SDR VSS sky130_fd_pr__nfet_01v8 w=3 l=6 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XRDR SDR VSS VSS sky130_fd_pr__res_high_po w=1 l=306
.ends cmfb
