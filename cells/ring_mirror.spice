* ring_mirror: 4:1 NMOS current divider from the V-I drain (ICTRL) to one ring (IOUT)
.subckt ring_mirror VDDA VSS ICTRL IOUT
* unit nfet_01v8_lvt W=80 (16 x 5 um) L=8: 640 um^2 for matching, lvt keeps V(ICTRL) low for the V-I drain
* input: four units in parallel, drain and gate on ICTRL
XMI1 ICTRL ICTRL SI1 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMI2 ICTRL ICTRL SI2 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMI3 ICTRL ICTRL SI3 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMI4 ICTRL ICTRL SI4 VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
* output: one unit, same gate
XMO IOUT ICTRL SO VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=8 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
* source degeneration: ~17.9 kOhm (w=2 l=110) a unit, 0.07 V at 15.4 uA; halves the Vt and flicker terms
XRI1 SI1 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRI2 SI2 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRI3 SI3 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRI4 SI4 VSS VSS sky130_fd_pr__res_high_po w=2 l=110
XRO SO VSS VSS sky130_fd_pr__res_high_po w=2 l=110
.ends ring_mirror
