* vi_pair: the degenerated V-I pair (Rdeg and the two 10 uA tails are outside, in frontend).
* The OUTN-gated device has source SP and drain ICP: positive Iin lowers OUTN and raises ICP.
* Each device sits in its own n-well tied to its source (no body effect: the top chain, the
* architecture, section Levels, has no room for it at slow).
*   pfet_01v8_lvt w=400 l=1 (20 fingers of 20 um): gm ~0.14 mS at 10 uA (gm Rdeg ~10), moderate
*   inversion keeps Vsg low for the top chain; 400 um^2 a device keeps its flicker at 1.8 pA rms
*   input-referred, 0.1 to 10 Hz (benches/noise.sp at tt), and its Vt mismatch small.
.subckt vi_pair OUTP OUTN SP SN ICP ICN
XMVP ICP OUTN SP SP sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMVN ICN OUTP SN SN sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
.ends vi_pair
