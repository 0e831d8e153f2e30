# rovcco design notes

Each design failure met on the way, with its cause and its fix. Newest last within each block.

## Logic and its interface to ngspice

- **Ring and clock edges counted twice in d_cosim.** A first interface check (two pulse sources as rings,
  0.8 and 0.64 MHz) gave VALID low and codes that came and went. Cause: the adc_bridge in front of d_cosim
  had a band between in_low and in_high, so every edge passed through X, and Icarus counts both 0->X and
  X->1 as rising edges: each ring and CLK edge counted twice, SUM doubled and left its window. Fix: one
  threshold, in_low = in_high = VDDA/2; the wrapper's header says so.
- **First Icarus case bench lagged by one sample.** The known-answer cases read CODE one CLK edge too early
  after each change of the rings. Cause: the sampler's latency is three edges (capture flop, sync flop,
  output register), not two. Fix: the cases wait four edges after a change; the wrapper's header states the
  latency.
- **A stopped ring could read as a good sample.** With one ring stopped, SUM = dP alone can lie inside its
  +-50 % window, and CODE then reads full scale (16 S0) with VALID high. Fix: VALID also needs each ring's
  count to be at least SUM_NOM / 8; an Icarus case covers it.

## Front end (TIA with CMFB, V-I pair, bias and VCM replica)

- **A false 20 to 30 mV CMFB offset in scratch runs.** Cause: scratch decks ran without signoff's start-up
  settings (ngbehavior=hsa), so nf and W were read differently from the sign-off runs. Fix: scratch runs use
  signoff's own model header and start-up settings.
- **The differential probe injected on one side only.** Cause: `alterparam a=1 b=2` on one line sets only
  the first parameter. Fix: one alterparam a line.
- **Measures printed nothing after a later analysis.** Cause: a .meas result lives in its own plot. Fix: echo
  each figure right after its measure.
- **Unit resistors scaled by width did not ratio.** Cause: res_high_po's sheet resistance depends on width
  below 1 um (+2.6 % at w = 0.5, +7 % at w = 0.35). Fix: unit resistors are at least 1 um wide.
- **.noise aborted.** Cause: the input current source had no AC value. Fix: `ac 1` on the input source.
- **The stability deck lost the OTA, CMFB and V-I cells.** Cause: signoff supplies a listed cell only when the
  deck instantiates it by name, and the deck instantiates the core's parts, not the core. Fix: the deck
  includes those three files itself.
- **A probe at the core's OUTP/OUTN pins missed the common-mode loop**, which closes inside the core. Fix:
  the probes sit on the OTA's own output pins.
- **VCM moved about 35 mV under mismatch; the output-stage margin at slow fell to 96 mV.** Cause: the first
  replica split its current 2:1, so I*RV was the difference of two currents. Fix: 0.1 uA through the lvt
  diode and 0.9 uA through RV and the NMOS replica.
- **3 degrees of common-mode margin lost at fast.** Cause: the high-impedance VCM node coupled the CMFB
  signal. Fix: 3.2 pF MIM on VCM.
- **Only 93 mV of drain margin on the CMFB pair at fast and 1.62 V.** Cause: lvt w=20 l=2 ran too far into
  weak inversion. Fix: w=8 l=4.
- **V-I tail flicker 6.9 pA, above its 6 pA share.** Cause: unit w=8 l=4. Fix: unit w=16 l=8 (3.2 pA).
- **CMFB source resistor between two failures.** 50 kOhm gave 58.7 degrees of CM margin at fast; 100 kOhm
  left the CMFB tail at 100 mV in one mismatch sample. Fix: 75 kOhm.
- **Gain 7.6 with Rdeg = 72 kOhm.** Cause: gm Rdeg is about 9.5, not the planned 22, at 10 uA a device.
  Fix: Rdeg = 68 kOhm, k = 8.1 (budget moved: the architecture's Rdeg of about 76 kOhm assumed gm Rdeg = 22).

## Trim DAC, trim bench and production procedure

- **Bit weights not binary (1, 2, 5.05, 7.8 units)** with 1.5/8 unit fingers. Cause: the kit picks a model bin
  by total width, so the bits fell into different bins. Fix: a 7/5 unit in the widest bin, L inside the
  bin's 4 to 8 um, every bit made of repeated unit fingers.
- **Source headroom squeezed by standard-Vt switches**, which put the unit sources near 1.1 V at tt. Fix: lvt
  steering pairs (0.5 to 0.8 V).
- **The trim code had no effect in the bench.** Cause: an `alter` placed before `reset` is undone by the
  reset. Fix: alter after reset.
- **A dead DAC read as a pass (cover 0, step 0).** Fix: cover raises when off(63) <= off(0), and the step
  calculation raises when the bit weights do not add up to a positive range.
- **118 s a sample.** Cause: 26 us transients a level. Fix: the rings run at their steady period right after
  the kick, so 12 us levels (21 us at +-600 nA) suffice; the typical corner reuses the search's levels.
  45 to 61 s a sample.
- **A relative SIGNOFF_DIR broke the deck path.** Fix: made absolute.
- **Scratch runs drew other mismatch than signoff's runs.** Cause: signoff sets ngbehavior=hsa through its
  start-up file; plain ngspice draws a different sample from the same deck. Fix: scratch draw checks use that
  start-up file. The same seed and netlist give the same draw at another .temp or supply and across reset.
- **Changing temperature inside one run (`option temp` and reset) did not give the 27 C currents.** Fix: the
  bench starts a fresh run for each condition, with the same header and seed (same draw).

## CCO (ring mirror, rings) and the channel benches

- **Ring mirror matched at 1.0 to 1.4 % sigma.** Cause: a small lvt unit with no degeneration (small area,
  high gm/I). Fix: a W=80 (16 fingers) L=8 lvt unit with an 18 kOhm source resistor a unit: 0.165 %.
- **V(ICTRL) 0.66 V at 15.4 uA, tt**, above what the V-I drain allows (design review R1). Cause: standard
  nfet in the ring mirror. Fix: nfet_01v8_lvt.
- **f0 1.0 MHz and Kcco 0.41 MHz/uA in the first ring.** Cause: 11 x 11 um stage caps. Fix: 13 x 13 um:
  0.713 MHz, 0.29 MHz/uA.
- **Degenerated long starving units stopped the ring.** Both starving devices sat in triode at the midpoint,
  so the stage gain fell below 2. Reverted.
- **Lighter degeneration, lvt switches and 3x bottom starving** made the ring run at tt but not at fast, with
  Kcco 17 % nonlinear and 7.6 uA a ring. Reverted.
- **Ring test decks started with `uic` did not always start.** Fix: the operating point plus .ic on two
  stage nodes.
- **Control vectors lost between runs.** Cause: vectors made after a tran vanish with its plot. Fix: made
  before the first analysis; the stop time passed in a string variable.
- **{vdd} cannot be read in a control section.** Fix: .csparam.
- **`>` inside `let` is read as output redirection.** Fix: `gt`.
- **The lock bench took about 1 M points.** Cause: a 2 ns maximum step over 2 ms windows. First fix: 10 ns
  (about 7 minutes a corner), which later proved to pull the rings together numerically (next entry).
- **The lock bench read a pull between the rings that came from the simulator.** A profile of the 10 ns
  deck at tt (1.47 M accepted points, 7.16 M iterations, 487 s) put 53 % of the time in the +-0.5 nA
  levels and 3 % in the slope. A larger step made the pull worse (50 ns, or gear at 10 ns, read about 0.1 at
  +0.5 nA, a false lock), and a smaller one removed it: +0.5 nA read 0.957 at 10 ns, 0.998 at 5 ns, 0.995
  at 2 ns and 0.997 at 10 ns with reltol 1e-5. Fix: a 5 ns step in every run with the configured reltol of
  1e-4, the window cut from 1.2 to 1.05 beat periods, and a level fails when its counted periods span less
  than one beat period. track_min reads 0.994 / 0.998 / 0.994 at tt / slow / fast (0.957 / 0.979 / 0.961
  before); every level is within 0.008 of a 5 ns, 1.2-window reference and the slope within 0.15 %. The
  bench was not cut: 474 / 484 / 459 CPU-seconds a corner against 487 / 449 / 420 before. A looser reltol
  (3e-4 or 1e-3) saves 14 or 27 % of the iterations but scatters the ratios by up to 0.011 or 0.016, and
  KLU or device bypass changed nothing.
- **A vector named `s0` collided with the SUM bit-0 node** and gave a divide error. Fix: renamed `s0val`.
- **The channel's second level could not start from its own operating point.** Cause: Icarus's engine runs
  once per ngspice process: after `reset`, or with a second d_cosim instance, ngspice reports "This VVP
  simulation has already run and can not be reused". Fix: one transient, with the input stepped from
  +600 to -600 nA after the +600 nA counts are latched; the step's settling falls in the discarded sample.
  The architecture's "each from its own operating point" holds for the first level only (listed).
- **The channel deck ran 28 minutes at tt** (792,634 accepted points in 1690 s: about 470 points a second,
  design review R12), far over the 8 minutes the architecture planned. Fix: the measured windows start one
  sample earlier and two extra CLK edges after the last measured window move its counts out through the
  sampler's pipeline, so the transient is 4.05 ms instead of 7.04 ms; every sample that is read still spans
  1 ms between 1 kHz edges. The README gives the time that this deck takes in CI.
- **Ring offset drift and ring noise (fixed by a current-fed ring).** The first ring copied its current into
  the starving devices with small undegenerated weak-inversion units (pfet w=4 l=8, nfet w=2 l=8). They mismatch ring P against ring N
  by about 3 %, and that mismatch moves with temperature (dI/I = dVt/(n UT)): after the trim at 27 C and
  1.8 V, the trim bench at slow (-40 C, 1.62 V) read offsets of -14.8 to +34.0 nA over 10 samples (6
  outside +-8 nA). With mismatch switched off in the ring and its mirror only, the drift went from +20.7 to
  -0.4 counts (sample 3). The same copies' flicker noise is estimated at about 75 pA rms (a calculation outside any bench) at the
  input, which the noise bench (output after the ring mirrors) does not see. Fix: the ring was rewritten as a
  current-fed ring. Its three inverters sit between VDDA and a virtual ground VG, and the ring mirror's output
  sinks the ring's whole current from VG, so no internal copy sets the frequency: f = IR / (3 C Vsw), with
  Vsw = VDDA - V(VG) set by the inverters' thresholds and shared by both rings, which the ratio code divides
  out. Trim bench, 10 samples a corner: offset -0.56 to +1.24 nA at slow, -0.51 to +1.07 at tt, -1.62 to
  +1.57 at fast; inl 0.065 / 0.075 / 0.104 % at tt / slow / fast; power 80 uW at tt. The inverters'
  threshold flicker, the ring's only own noise left, is estimated at about 7 pA rms at the input (a calculation outside any bench)
  (gate shifts of 20 mV on one device for the sensitivity, .noise of one biased device for its noise).
- **The current-fed ring's first swing was too large.** Inverters with nfet W=1 / pfet W=2 at L=2 gave
  Vsw = 1.26 V at tt, which would have left the ring mirror's output no room at slow. Cause: long-L
  inverters need a large overdrive to carry the ring current. Fix: W=4/8 at L=0.5 (Vsw about 1.0 V at tt,
  V(VG) at least 0.51 V mean at slow).
- **Two parallel signoff sim runs of one bench collided.** Cause: they shared the default output folder. Fix:
  each parallel run has its own --out.
- **A scratch sweep missed its lowest current point.** Cause: the window held fewer ring edges than the
  measure asked for. Fix: a longer transient, fewer edges measured.

## Integration of the whole channel

- **Typical gain 0.903 count/nA after the ring was replaced.** Cause: the current-fed ring's frequency is
  not proportional to its current (its swing Vsw grows with the current), so the ratio per nA fell from
  7.82e-4 to 7.06e-4 at tt. Fix: S0 = 1416 (was 1278), from the channel bench at tt; the gain at slow and
  fast follows as 1.097 and 0.919 count/nA, inside the gain row.
- **"time reversal in Icarus Shim VPI" voided channel runs at all three corners.** Cause: with d_cosim's
  default 1 ns output delay, each output change of the logic at a CLK edge cut the analog step back to the
  output's time, and a later rejected step took SPICE time behind Icarus's time, which cannot go back.
  Fix: delay = 1 us on the d_cosim model, so that the outputs are always scheduled straight away; the deck
  reads them 4 us after each edge and nothing analog depends on them.

## The drawn core and the benches that run on its extraction

- **The loop probes had no pin to sit on in a flat extraction** (design review R14). Fix: the CMFB output
  (VCMFB) and the first-stage load gates (VLG) are two ports of the core, joined in frontend, and the
  feedback network is its own leaf block; the stability bench breaks the common-mode loop between VCMFB and
  VLG and the differential loop between the core's outputs and the network. On the schematic the
  differential margins are unchanged (91.76 / 87.87 / 99.56 deg at tt / slow / fast), but the common-mode
  margins read 1.4 to 1.6 deg lower than with the probes on the OTA's own pins (66.20 / 69.95 / 61.95
  against 67.64 / 71.44 / 63.57 deg), outside the 1 deg that the review asked for. We attribute the
  difference to the minor common-mode path through Rf and the input pair, which the old probe also broke;
  no run isolated it. The new reading is the lower one, and it is the one the rows use.
- **The levels bench read 54 core devices by instance name** (R17), which the extraction renumbers. Fix:
  every Vds from node voltages, and every core device's Vds,sat from a replica outside the core (the same
  kit device at the same current) or from the bias cell's unit. The two methods agree within 2.2 / 2.9 /
  2.5 mV at tt / slow / fast on the schematic.
- **The extraction names a core net xota_cs, the schematic xf.xcore.xota.cs**, so a deck that probes one
  form stops on the other. Fix: the levels deck ties both names to ground through 1 TOhm and adds them; the
  absent name is a new node at 0 V. It also stops when the nodes near VDDA read 0 V (both names absent).
  The least margin at tt is 158.19 mV both ways.
- **The noise bench summed per-device noise vectors of the core** (R17). Fix: groups from the blocks that
  stay schematic (tails, ring mirrors, feedback network), and the core with the rest as the total less
  those groups: 14.67 pA at tt, of which the mirrors give 12.63, the core and the rest 6.71.
- **The Miller fault no longer reached the extracted runs** (R18): it patched cells/ota.spice only. Fix: the
  patch shrinks the Miller plates in layout/core.py as well, and its build step redraws and re-extracts the
  core.
- **The extracted core doubled the channel's run time.** Magic writes each finger as a device of its own, so
  the core's 18 schematic devices became 134, and the bench's 0.3 ms cost probe (+600 nA level, tt) took
  166 s against about 88 s. Fix: tools/merge_fingers.py merges fingers that share gate, bulk, model,
  length and finger width and connect the same two nets into one device with nf fingers, as the schematic
  draws them; every capacitance is kept, and the models configuration judges the merged netlist (its
  `extracted` key). Merged against Magic's own netlist at tt and fast: pm_cm 61.61 / 56.61 against 61.61 /
  56.58 deg, least level margin 158.19 / 134.11 against 158.19 / 134.98 mV, noise 14.67 pA both ways.
- **The wiring of the drawn core took 5 deg of common-mode margin at fast** (61.95 deg on the schematic,
  56.58 on the extraction, with 2.54 pF of wiring capacitance in all). It stays above the 55 deg row; the
  differential margins moved by less than 1.3 deg.

## CI time of the channel bench

Runs of `signoff sim` on 2026-12-23 at tt (schematic unless stated), one ngspice process a level.

- **Tolerances.** With the bench in its two-run form (both levels 2.05 ms), the old setting (reltol 1e-4,
  maximum step 20 ns) made 528,642 points in 858 s for the +600 nA level; reltol 1e-3 with a 10 ns maximum
  step made 303,350 points in 520 s, and both gave CODE +9605 and -9587 LSB exactly. reltol 1e-3 with 20 ns
  made 227,546 points in 478 s but moved CODE by 18 and 41 LSB (1.1 and 2.6 counts), so the bench uses
  reltol 1e-3 and 10 ns.
- **Time points a ring period.** The 10 ns maximum step sets about 100 of the roughly 150 points a
  microsecond (the fast ring's period at +600 nA is 0.98 us); the rest follow the edges.
- **d_cosim.** Over 0.3 ms of the +600 nA level on the extraction, the bench with the logic made 44,361
  points in 212,922 iterations (166 s); without the logic and its bridges, 30,759 points in 114,782
  iterations (84 s). Each ring edge that crosses into the event-driven logic sets a breakpoint, after which
  the step restarts small, so the logic's inputs cost about half of the run. The logic stays: it is what the
  channel measures.
- **Matrix.** In the merged extraction's +600 nA run, 60 % of the time is device evaluation and 22 %
  factoring (1180 equations). The trim DAC is 44 of the run's 115 transistors; its share was not measured on
  its own.
- **Run length.** The +600 nA level starts settled from its operating point, so its discarded sample is
  20 us long and the run 1.07 ms; the -600 nA level is the power-up and keeps its whole discarded
  millisecond. With the merged extraction: 158,392 points in 288 s and 303,551 points in 558 s, about
  14 CPU-minutes a corner against 20 to 31 in the first cut.
- **CODE moves with the window's phase.** With the +600 nA level shortened, CODE read 9628 against 9605 LSB
  with the rings at the same frequencies (1.01571 / 0.41054 MHz against 1.01568 / 0.41055 MHz). One count
  of the slow ring moves CODE by about 23 LSB (1.4 counts) at this input, so a 1 ms sample resolves CODE to
  about a count and a half there; a simulator setting was judged on the same window only.
- **A looser tolerance in the trim bench was rejected.** With reltol 1e-3 in its decks (tt, slow and fast,
  10 samples each, same seeds) the largest step read up to 7.16 nA and 13 of 30 samples missed the 4 nA row,
  against 2.60 nA at most with the configured 1e-4. The trim bench keeps 1e-4.
- **CI stays over its CPU aim.** Five fresh-clone CI runs took 127, 126, 135, 120.2 and 125 CPU-minutes (20,
  23, 21, 18 and 19 minutes of wall time on 8 cores). The second ran six signoff runs at a time and the third started
  the lock bench first; neither helped, so the fourth and fifth ran the first one's configuration again. The channel takes about 50 to
  60, trim about 33, lock about 24 and inl about 9. Listed in signoff/pending.
- **The static transfer and the channel's counts agree** (R15). The 2 % gap at tt came from comparing a
  mismatch sample's static gain (the trim bench's gains at tt spread from 0.984 to 1.051 count/nA over 10
  samples, mean 1.015) with the nominal channel. Nominal against nominal at tt, the static inl transfer
  gives 7.055e-4 a nA, the channel's ring frequencies 7.058e-4 and its codes 7.059e-4.

## Crossings

- **Least headroom margin 72.7 mV at the passives crossing ss devices, low R and C, -40 C, 1.62 V**
  (`make crossings`, doc/crossings.md), against 134.6 mV at slow with high R. The margin is the OTA output
  NMOS's at +-600 nA, where OUTN or OUTP sits at VCM less the swing. Cause: VCM is the replica's NMOS
  diode plus I*RV (0.38 V) plus the replica's source-resistor drop (about 69 mV), about 0.45 V of poly
  drop in all, of which only the part that matches the swing Rf*Iin (0.2 V) cancels. The rest follows
  the resistor corner: VCM reads 276 mV at low R against 395 mV at high R, and the margin moves by 62 mV.
  Not mended. A mend needs an allowance (0.18 V of the 0.38 V) that does not scale with R, without
  raising VCM at slow, where the out_n margin (134.6 mV) and the CMFB tail's (147.0 mV) leave a window of
  about +-6 mV. A hand estimate (not simulated) of an NMOS in triode with its gate on VDDA in place of
  that part of RV gives about 65 mV more VCM at slow, which the CMFB tail cannot take. Listed in
  signoff/pending. Every other row met at the four crossings; start-up at that crossing is 998 us against
  the 1000 us row.
- **`make mismatch30` stopped at once when `make crossings` started beside it.** Cause: both ran their
  `extract` step, and signoff refuses a second extraction into the same folder while one runs. Fix: the
  outside-CI targets run one at a time, or the second with `make -o extract`.

## Budgets that moved from the plan, and why

Figures from the schematic runs named in the README's results table (CI run) and in the sections above.

| budget | plan (the architecture) | now | reason |
|---|---|---|---|
| Rdeg | about 76 kOhm (gm Rdeg about 22) | 68 kOhm | the V-I devices give gm Rdeg of about 9.5 at 10 uA; k = 8.1 needs the lower Rdeg |
| VCM at slow / tt / fast | 0.40 / 0.50 / 0.70 V | 0.395 / 0.531 / 0.631 V | from the replica as built; every level margin is at least 134 mV at the corners (levels bench) |
| OTA + CMFB current | 12 uA | 14 uA | two 1 uA keep-alive units hold the first-stage nodes up when the input pair is cut off (design review R2) |
| IREF and bias | 3 uA + 1 uA replica | about 2 uA | one unit feeds the replica; the rest are mirrors |
| rings and buffers | 10 uA | about 6 uA for both rings | the current-fed ring draws its mirror's current plus about 0.2 uA for its first buffer |
| total power at tt | 87 uW | 80 uW | the lines above |
| Kcco | about 0.27 MHz/uA | about 0.25 MHz/uA at tt | the current-fed ring's swing grows with its current; the ratio code divides it out |
| S0 | about 1400 | 1416 | set from the channel bench at tt, for G0 = 1.000 count/nA |
| DAC unit | about 18.5 nA | 18.6 / 18.1 / 19.0 nA at tt / slow / fast | as built; step 2.1 to 2.7 nA over the corners and samples |
| noise (pA rms at tt) | OTA 10, V-I 6, tails 6, mirrors 16, DAC 2, rest 3 | OTA 6.5, V-I 1.8, tails 3.2, mirrors 12.6, rest 0.6 (14.7 in all); the ring's own inverters about 7 (a calculation outside any bench); the DAC not simulated | noise bench |
| noise groups on the extracted core (pA rms at tt) | as above | tails 3.2, mirrors 12.6, feedback network 0.5, core and the rest 6.7 (14.7 in all; 14.7 on the schematic too) | the noise bench takes its groups from the blocks that stay schematic (design review R17) |
| common-mode margin at fast | at least 55 deg | 62.0 deg on the schematic, 56.6 extracted | the drawn core's 2.54 pF of wiring capacitance |
| channel bench CPU a corner | 8 minutes | about 14 minutes alone at tt (846 s), 17 to 24 in a CI run | the d_cosim logic's events cost half of each run; the -600 nA level is a 2 ms power-up that must carry the counter wrap at slow |
| lock bench CPU a corner | about 7 minutes (first cut) | about 8 minutes | a 5 ns step is needed to remove the solver's pull between the rings |
