# rovcco design review table

The project's own table of the findings of the design review of the plan (R1 to R12, held on the
architecture before any circuit existed), and of the cases of a second review of the plan (doc/design_review.rst).
For each: what answers it, the run that shows it, and its status today. "Schematic" means the hand-written
netlists simulated in ngspice with junction areas and estimated wire loads; nothing here is extracted yet.
Figures are from `signoff sim signoff/rovcco.toml BENCH --corner C` runs on the schematic, unless the line
says otherwise.

| id | finding | what answers it | the run that shows it | status |
|---|---|---|---|---|
| R1 | The V-I drain (ring-mirror diode) can rise above gate + Vtp at full scale: the V-I device leaves saturation at fast. | VCM from a replica of the bottom chain (bias: NMOS replica of the ring-mirror unit at its density, plus I RV, less an lvt Vsg); the ring mirror in lvt with <= 0.1 V degeneration; the level bench prints every margin of both chains and the OTA output stage at 0 and +-600 nA, and their least (row `levels`, >= 100 mV). | `levels` at tt / slow / fast: least margin 157 / 134 / 134 mV; run outside CI at the crossings: slow at 1.98 V 153 mV, fast at 1.62 V 124 mV; five mismatch seeds at slow and fast: least 105 mV. Gain and INL at fast: rows `gain` and `inl`. | answered on the schematic; the row `levels` holds it in CI |
| R2 | After an overload or a saturated start-up the CMFB sense pairs steer fully and the outputs stick at VDDA (also a DC solution). | CMFB senses through a resistive average (3.5 MOhm a side, > 10 Rf), linear over the whole swing; keep-alive units hold the first-stage nodes up when the input pair is cut off; every .op bench checks the output common mode and the V-I currents before it prints a figure. | `startup` cases "outputs and inputs started at VDDA by .ic" and "+-1.2 uA for 2 ms, released", at tt / slow / fast (settle_us 727 / 726 / 801 us, the worst case of five) | answered on the schematic |
| R3 | Kcco ~ 1/(C VDDA): at ff, 1.62 V, 85 C, low C the first difference alone gives 1.26 x typical. | CODE = S0 (dP - dN)/(dP + dN) in the logic divides out what both rings share; the Icarus known-answer cases check the division's sign, rounding and saturation. | tests/rtl (pytest `test_rtl`); `channel` gain 1.0001 / 1.097 / 0.919 count/nA at tt / slow / fast (CI run); the crossing ff / 1.62 V / 85 C / low C is not run yet | division checked; the locked corners pass; the crossing's gain is not run yet (listed) |
| R4 | The ring-path currents are referred to the input by IT/2k, so mirror noise was under-budgeted. | .noise output taken after the ring mirrors' output devices (differential current, drains held at the ring's mean node voltage); each contributor group printed. | `noise` at tt / slow / fast: 14.7 / 13.4 / 16.3 pA rms; mirrors 12.6 pA at tt (budget 16), OTA 6.5, V-I 1.8, tails 3.2, rest 0.6 | answered on the schematic for the front end and the ring mirror; the ring (current-fed, no internal current copy) adds only its inverters' threshold flicker, estimated at about 7 pA rms (a calculation outside any bench) and not in the bench (listed) |
| R5 | With Rdeg between the sources, k = (2 Rf/Rdeg) gm Rdeg/(2 + gm Rdeg), lower than planned. | The formula is used; gm Rdeg came out about 9.5, not 22, so Rdeg is 68 kOhm for k = 8.1 (design notes); S0 sets the nominal gain. | `channel` function_tt 1.0001 count/nA at tt; `trim` largest step 2.63 / 2.39 / 2.66 nA at tt / slow / fast over 10 samples (CI run) | answered on the schematic |
| R6 | A model fitted from the same runs that it is compared with is blind to faults between blocks. | The model bench is not built yet: its rows stand in the pending list. | none yet | waits for the model |
| R7 | An offset referred through G0 instead of the corner's own gain reads low. | The trim bench measures +600 and -600 nA at the corner in the same run and refers offset, cover and step through that gain; the measurement code's known-answer test of the referral (tests/test_measure.py). | `trim` at tt / slow / fast (offset -1.62 to +1.57 nA over 30 samples, CI run); pytest | answered |
| R8 | Two inverting stages and no written sign: +600 nA could read -600. | Signs fixed in the netlists (Rf OUTN->INP and OUTP->INN, the OUTN-gated V-I device into ICP, a set TRIM bit to ICP); the channel bench's gain_cpn is positive only if CODE rises with Iin; the trim search needs CODE to rise with TRIM. | `channel` at tt / slow / fast: CODE +9605 / -9596 LSB at +600 / -600 nA at tt, gain positive at every corner; `trim` finds codes 30 to 33 with CODE rising with TRIM | answered on the schematic |
| R9 | No run crosses the 14-bit counter wrap. | Counters reset to 16384 - 1500; each ring's difference is taken mod 2^14 before they are combined. | every `channel` run crosses the wrap: both counters start 1500 counts below it and each counts more than 1700 in the 4.05 ms transient (ring P crosses it inside the +600 nA measured window); the Icarus cases cross it | answered |
| R10 | The start-up row never sees a 3-sigma OTA offset charging the 100 nF double layer. | Start-up cases with Cdl started at +3 mV and at -3 mV. | `startup` (these cases set the worst settling: the Rs Cdl decay) | answered on the schematic |
| R11 | A dead channel (no IREF, a stopped ring, the R2 state) reads CODE = 0 with VALID high; trim rows would pass on it. | VALID only while SUM is within +-50 % of its design value and each ring counts at least SUM_NOM/8; the trim bench and the production procedure exit non-zero when the ring sum or the common mode leave their windows; measurement code raises instead of returning 0. | Icarus cases "ring N stopped" and "both rings stopped"; pytest known-answer tests of the trim search and of the production procedure with a stopped ring and a missing IREF | answered |
| R12 | CI budget of the channel transients. | The channel runs +600 and -600 nA in one transient (one discarded and one measured sample each); the trim bench runs short static levels. ngspice's time points a second on the channel deck are measured once, and CI prints its wall time. | 470 accepted points a second on the channel deck (first ring, tt), 730 with the current-fed ring (slow); CI wall time 2129 s on 8 cores, printed by every CI run (README, section CI time) | measured; the channel's 8 minutes a corner is not reached (20 to 31) |
| S1 | Second review, case 1: the two rings can lock together near zero input through the shared supply, and every row would still pass. | Each ring has its own RC-filtered supply and its own mirror inside the cco; the lock bench feeds the cco through 10 Ohm with no pin decoupling and checks that the frequency difference follows +-0.5, +-1 and +-2 nA (row `ring_lock`, least measured/expected ratio >= 0.9). | `lock` at tt / slow / fast: 0.957 / 0.979 / 0.961 (CI run) | fixed on the schematic |
