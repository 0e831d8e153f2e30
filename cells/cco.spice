* cco: pseudo-differential current-controlled oscillator, two identical rings
.subckt cco VDDA VSS ICP ICN RINGP RINGN
* ring P supply filter (~4 kOhm, 3.2 pF, pole ~12 MHz) and ring
XRFP VDDA VDP VSS sky130_fd_pr__res_high_po w=1 l=12
XCFP VDP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRINGP VDP VSS ICP RINGP ring
* ring N supply filter and ring
XRFN VDDA VDN VSS sky130_fd_pr__res_high_po w=1 l=12
XCFN VDN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRINGN VDN VSS ICN RINGN ring
.ends cco
