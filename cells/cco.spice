* cco: pseudo-differential current-controlled oscillator, two identical rings.
*   ICP -> ring P -> RINGP, ICN -> ring N -> RINGN (positive Iin raises ICP and RINGP's frequency).
* Each ring has its own supply branch, an RC low-pass from VDDA, and its own bias branch (its own
* ring_mirror and PMOS mirror inside the ring cell), so the rings share only VDDA and VSS. The RC keeps
* the other ring's edge currents (buffer crowbar, ~30 ns wide) off each ring's supply, against injection
* locking near zero input (benches/lock.sp).
*   R: res_high_po w=1 l=12 (~12 squares, ~4 kOhm): ~22 mV drop at the ring's ~5.5 uA idle current; the
*      drop moves by ~10 mV over full scale, an even-order term that the ratio CODE compresses to < 0.1 %.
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
