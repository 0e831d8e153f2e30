* frontend: core + feedback network + V-I degeneration and tails (a level above the leaf cells).
*   Rf = 330 kOhm from OUTN to INP and from OUTP to INN: OUTP - OUTN = 2 Rf Iin (+-0.2 V at +-600 nA).
*   Cf = 50 fF across each Rf: 1/(2 pi Rf Cf) ~ 9.6 kHz, above the DM loop crossover (~3 kHz).
*   Rdeg = 68 kOhm between SP and SN: k = (2 Rf / Rdeg) gm Rdeg / (2 + gm Rdeg); the V-I devices run at
*   gm ~0.14 mS (gm Rdeg ~9.5), so k = 8.1 / 8.2 / 7.9 at tt / slow / fast (runs of benches/noise.sp:
*   differential ring current 4.10 / 4.19 / 4.01 A/A at 1 Hz = 2 k x ring_mirror's 1/4 x 1.017).
*   V-I tails: 10 PMOS units each (10 uA, see bias), 10.1 kOhm source resistors.
* Estimated wire loads (until the core is drawn) are plain C elements, labelled below.
.subckt frontend VDDA VSS INP INN OUTP OUTN ICP ICN VCM VBP IREF
XCORE VDDA VSS INP INN OUTP OUTN SP SN ICP ICN VCM VBP IREF core
* feedback resistors: res_high_po w=1 l=1015 (1015 squares, 330 kOhm); w=1 for matching of the gain
XRFP OUTN INP VSS sky130_fd_pr__res_high_po w=1 l=1015
XRFN OUTP INN VSS sky130_fd_pr__res_high_po w=1 l=1015
* feedback capacitors: MIM 5 x 5 um, 50 fF
XCFP OUTN INP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN OUTP INN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* degeneration: res_high_po w=1 l=207 (~68 kOhm)
XRDEG SP SN VSS sky130_fd_pr__res_high_po w=1 l=207
* V-I tails: 10 units each (pfet w=160 l=8 nf=10, res w=10 l=308)
XMTP SP VBP STP VDDA sky130_fd_pr__pfet_01v8 w=160 l=8 nf=10 ad=46.40 as=46.40 pd=325.80 ps=325.80
XRTP VDDA STP VSS sky130_fd_pr__res_high_po w=10 l=308
XMTN SN VBP STN VDDA sky130_fd_pr__pfet_01v8 w=160 l=8 nf=10 ad=46.40 as=46.40 pd=325.80 ps=325.80
XRTN VDDA STN VSS sky130_fd_pr__res_high_po w=10 l=308
* estimated wire loads (labelled): 50 fF on each output and input, 100 fF on each V-I drain
CWOP OUTP VSS 50f
CWON OUTN VSS 50f
CWIP INP VSS 50f
CWIN INN VSS 50f
CWCP ICP VSS 100f
CWCN ICN VSS 100f
.ends frontend
