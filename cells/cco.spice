* cco: pseudo-differential current-controlled oscillator, two identical rings.
*   ICP -> ring P -> RINGP, ICN -> ring N -> RINGN (positive Iin raises ICP and RINGP's frequency).
* Each ring has its own supply branch, an RC low-pass from VDDA, and its own bias branch (its own
* ring_mirror inside the ring cell, which sinks the current-fed ring's whole current), so the rings share
* only VDDA and VSS. The RC keeps the other ring's edge currents (inverter and buffer edges) off each
* ring's supply, against injection locking near zero input (benches/lock.sp).
*   R: res_high_po w=1 l=12 (~12 squares, ~4 kOhm): ~12 mV drop at the ring's ~2.9 uA idle current; the
*      current-fed ring's frequency does not follow its supply (Vsw = VDP - V(VG) is set by the inverters),
*      so the drop's ~5 mV move over full scale only shifts VG.
*   C: MIM 40 x 40 um (~3.2 pF): with R a pole at ~12 MHz, below the buffer edge rate and ~17x the ring
*      frequency; the ring current itself (starved, ~uA) is drawn smoothly.
.subckt cco VDDA VSS ICP ICN RINGP RINGN
* ring P supply filter and ring
XRFP VDDA VDP VSS sky130_fd_pr__res_high_po w=1 l=12
XCFP VDP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRINGP VDP VSS ICP RINGP ring
* ring N supply filter and ring
XRFN VDDA VDN VSS sky130_fd_pr__res_high_po w=1 l=12
XCFN VDN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRINGN VDN VSS ICN RINGN ring
.ends cco
