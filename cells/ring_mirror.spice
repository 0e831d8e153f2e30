* ring_mirror: 4:1 NMOS current divider between the V-I drain (ICTRL) and one ring (IOUT).
*
* ICTRL is the drain and gate of four unit devices in parallel (the V-I pair's drain and the trim DAC's
* steered units land here); IOUT is one unit device on the same gate and sinks ICTRL/4. All five units
* are the same device with the same source resistor, so the ratio is set by repeated identical units
* (matched by gate area), not by a W ratio. Each unit carries a res_high_po source resistor of ~18 kOhm,
* about 0.07 V at 15.4 uA (under the 0.1 V allowed by the architecture, section Levels).
*
* Sizes (reasons):
*   unit nfet_01v8_lvt W=80 (16 fingers of 5 um) L=8: lvt keeps V(ICTRL) low for the V-I drain (design
*     review R1); 640 um^2 a unit (kit Avt 5.5 mV um -> 0.22 mV a unit, 0.24 mV for the 1:4 pair); W/L=10
*     puts the unit in moderate inversion at 2.5..3.9 uA.
*   source resistor res_high_po w=2 l=110 (55 squares, ~17.9 kOhm): halves the threshold-mismatch term
*     (gm R ~ 1) and the flicker noise; w=2 keeps its own mismatch (2.1 %/sqrt(w l) -> 0.14 %) small.
* Pair mismatch (ratio IOUT/(ICTRL/4)), 40 samples at tt, 15.4 uA, IOUT at 1.0 V: sigma 0.165 %.
* Systematic ratio at tt with IOUT at 1.0 V: 1.017 (drain-voltage difference; common to both rings).
*
* V(ICTRL) (typical models, no mismatch; runs of a scratch deck, IOUT at 1.0 V):
*   corner        10 uA     15.4 uA
*   tt            0.479 V   0.528 V
*   slow          0.552 V   0.602 V    (ss, 1.62 V, -40 C, res high)
*   fast          0.415 V   0.463 V    (ff, 1.98 V, 85 C, res low)
* Bottom-line room (architecture, section Levels, V(ICTRL at 15.4 uA) <= VCM - 0.22 + |Vtp,lvt| - 0.1
* with the planned VCM): about 0.64 / 0.76 / 0.63 V at tt / slow / fast, so 0.11 / 0.16 / 0.17 V spare.
.subckt ring_mirror VDDA VSS ICTRL IOUT
* input: four units in parallel, drain and gate on ICTRL
XMI1 ICTRL ICTRL SI1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMI2 ICTRL ICTRL SI2 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMI3 ICTRL ICTRL SI3 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMI4 ICTRL ICTRL SI4 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
* output: one unit, same gate
XMO IOUT ICTRL SO VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
* source degeneration, one identical resistor a unit
XRI1 SI1 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRI2 SI2 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRI3 SI3 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRI4 SI4 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRO SO VSS VSS sky130_fd_pr__res_high_po w=2 l=110
.ends ring_mirror
