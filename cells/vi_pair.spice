* vi_pair: the degenerated V-I pair (Rdeg and the tails are outside)
.subckt vi_pair OUTP OUTN SP SN ICP ICN
* lvt w=400 l=1 (20 x 20 um): gm ~0.14 mS at 10 uA, moderate inversion for a low Vsg, 400 um^2 for
* flicker and Vt mismatch; each device in its own n-well on its source
XMVP ICP OUTN SP SP sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMVN ICN OUTP SN SN sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=811.6 ps=811.6
.ends vi_pair
