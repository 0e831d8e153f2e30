* tia_network: feedback network, V-I degeneration and V-I tails around the core
.subckt tia_network VDDA VSS INP INN OUTP OUTN SP SN VBP
* feedback resistors: res_high_po w=1 l=1015 (1015 squares, 330 kOhm); w=1 for matching of the gain
XRFP OUTN INP VSS sky130_fd_pr__res_high_po w=1 l=1015
XRFN OUTP INN VSS sky130_fd_pr__res_high_po w=1 l=1015
* feedback capacitors: MIM 5 x 5 um, 50 fF: 1/(2 pi Rf Cf) ~ 9.6 MHz, far above the DM crossover (~3 kHz),
* so Cf shapes nothing in band
XCFP OUTN INP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN OUTP INN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* degeneration: res_high_po w=1 l=207 (~68 kOhm); gm Rdeg ~9.5 at 10 uA gives k ~8.1
XRDEG SP SN VSS sky130_fd_pr__res_high_po w=1 l=207
* V-I tails: 10 PMOS units each (10 uA, see bias), 10.1 kOhm source resistors
XMTP SP VBP STP VDDA sky130_fd_pr__pfet_01v8 w=160 l=8 nf=10 ad=46.40 as=46.40 pd=325.80 ps=325.80
XRTP VDDA STP VSS sky130_fd_pr__res_high_po w=10 l=308
XMTN SN VBP STN VDDA sky130_fd_pr__pfet_01v8 w=160 l=8 nf=10 ad=46.40 as=46.40 pd=325.80 ps=325.80
XRTN VDDA STN VSS sky130_fd_pr__res_high_po w=10 l=308
* estimated wire loads of the nets that leave the drawn core (labelled)
CWOP OUTP VSS 50f
CWON OUTN VSS 50f
CWIP INP VSS 50f
CWIN INN VSS 50f
.ends tia_network
