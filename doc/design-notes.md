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
- **The first VALID sample after a late reset release was short.** The logic bench, with RST_N released
  0.5 us before a CLK edge, read code 4045 and SUM 1434 with VALID high where the edges it fed give 4020
  and 1437. Cause: each Gray counter starts on its third ring edge after release (its reset synchroniser),
  so when release falls less than two ring periods before a CLK edge, that edge samples a counter that has
  not started, and the difference of edges 1 to 2 is short by up to two counts a ring. Fix: VALID waits
  one more edge and first covers edges 2 to 3 (the 5th CLK edge after reset); the case stays in the bench.
  The channel's power-up now reads its first VALID code at 2.04 ms.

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
- **The common-mode return ratio starts at -180 degrees** (doc/loop_gain.png). Broken at VCMFB/VLG, T_cm is
  negative at low frequency (49 dB) and its phase rises towards -90 degrees through its first pole: the loop
  opened at that point behaves as if it had a right-half-plane pole, which we did not analyse further. The
  closed loop settles in every start-up case and channel run, and the row's margin is the angle between T
  and -1 at the 0 dB crossing, as for the differential loop.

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
- **The production trim averaged a sample from before the write.** Running the procedure against the model
  and the logic in Icarus (tests/test_trim_production.py) showed that a trim write landing mid-period
  leaves two old samples and one mixed sample in flight. After a write from code 0 to 63 the third sample
  read -1.94 counts against +68.9 settled, and with two samples dropped the average read 67.75 counts
  instead of 68.87 (about 1.1 nA). Fix: three samples are dropped after each write.

- **The production trim never rejected a part** (design review R26): a search pinned at code 0 or 63 with
  the offset still beyond zero, or a residual over half a step (a missing code at a carry), exited 0. Fix:
  a pass or fail decision with its own exit status. Status 4 rejects a search that stops at code 0 with the
  average still above zero or at 63 with it below; status 5 rejects a residual over half the local LSB step
  plus twice the averaging error E. The local step is the mean of the even-to-odd steps among the three
  around the final pair of codes, measured on the part (up to two more codes, about 134 ms); at a carry the
  pair is judged against the LSB steps beside it. E (counts) = 2 (S0 / SUM_min) runs / n_kept + 1/32: over a
  run of kept samples each ring's first differences add up to its phase advance within one cycle, and 1/32
  is CODE's rounding (about 0.062 count for 64 samples in one run). A good DAC whose carry step is about
  1.3 LSB is rejected too when it leaves more than half an LSB, as the rule says.
- **Hand runs of a deck without signoff's start-up file land elsewhere.** Without SPICE_USERINIT_DIR
  (ngbehavior=hsa) VCM read 565.5 against 571.1 mV, the rings ran 0.5 % slower and the common-mode error was
  +14 against -4 mV. Scratch runs set it, as signoff does.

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

- **The INL figure was set by the simulator, not the circuit** (R29). At a 10 ns maximum step ngspice's
  own period error is about 0.15 ns rms a period and builds up over the window, so windows of 15 periods
  moved x by up to 0.025 % of full scale at 0 nA (the 0.158 % of the review was not reproduced; the old
  deck read 0.059 % on the design of that day). Fix: a 5 ns step (0.05 ns rms a period), every whole period
  of a 30 us window, and the settling cut from 20 to 5 us. Two runs at tt with windows 31.7 us apart
  (`signoff sim signoff/rovcco.toml inl --corner tt`, and the same with `--at tmeas=36.7u`) read 0.05158 and
  0.05008 % and agree within 0.0015 % of full scale at every point. The bench takes 109 CPU-seconds at tt
  against 196.

- **The channel bench stopped at fast after the VCM change** (CI run of f415f42): "ring P: edges 40.6 us ..
  1040.44 us (1283) outside the window". The count of whole periods in the 1 ms window was sized from the
  first 10 periods less one; at +600 nA ring P makes 1283 periods there, and a drift of 0.1 % over the
  window puts the last counted edge past its end. Fix: the count is sized from the first 50 periods less
  1 %; the gain comes from the replayed counts and did not move (0.92646 cpn at fast,
  `signoff sim signoff/rovcco.toml channel --corner fast`, 8.6 CPU-minutes).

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
- **The logic left ngspice** (design review R16). The logic's outputs drive nothing analog, so the bench
  now records the four logic inputs (CLK, RST_N, RINGP, RINGN) at every accepted time point and replays
  their VDDA/2 crossings, interpolated as the adc_bridge placed them, into the same RTL in Icarus
  (benches/tb_channel_replay.sv). At tt on the merged extraction the +600 nA level made 109,394 points
  in 137 s against 158,392, and both levels took 6.6 CPU-minutes against about 14. CODE read +9628 LSB at
  +600 nA as with d_cosim and -9596 against -9587 LSB at -600 nA (0.6 count), so the gain moved from 1.00078
  to 1.00125 count/nA. The d_cosim wrapper was removed.
- **The lock bench at reltol 3e-4.** For the CPU budget the lock deck now sets reltol 3e-4 (the configured
  1e-4 elsewhere). track_min read 0.989 / 0.998 / 0.986 at tt / slow / fast against 0.994 / 0.998 / 0.994,
  and the three corners took 17.8 CPU-minutes side by side against about 24 in CI before.
- **CI stays over its CPU aim.** Five fresh-clone CI runs took 127, 126, 135, 120.2 and 125 CPU-minutes (20,
  23, 21, 18 and 19 minutes of wall time on 8 cores). The second ran six signoff runs at a time and the third started
  the lock bench first; neither helped, so the fourth and fifth ran the first one's configuration again. The channel takes about 50 to
  60, trim about 33, lock about 24 and inl about 9. Listed in signoff/pending.
- **CI inside its budget.** With the logic replayed, the lock bench at reltol 3e-4 and the flow on one core,
  the CI run of d8dfb44 (model, logic and flow benches and four planted faults added) took 23 minutes of
  wall time and 103 CPU-minutes.
- **The static transfer and the channel's counts agree** (R15). The 2 % gap at tt came from comparing a
  mismatch sample's static gain (the trim bench's gains at tt spread from 0.984 to 1.051 count/nA over 10
  samples, mean 1.015) with the nominal channel. Nominal against nominal at tt, the static inl transfer
  gives 7.055e-4 a nA, the channel's ring frequencies 7.058e-4 and its codes 7.059e-4.

- **The lock bench could not be made cheaper without a wrong answer.** Its cost is simulated time at a
  fixed 5 ns maximum step: 1.77 M points a corner at tt (6.4 CPU-minutes), most of them in the +-0.5 nA
  levels, whose window must span one beat period (2.1 ms). Scratch runs of the +0.5 nA level alone (tt,
  1499 periods, ratio of measured to expected difference) against 0.999 at 2.5 ns: 1.014 at 5 ns
  (96 CPU-s), 0.972 at 10 ns (63 s), 0.947 at 10 ns with reltol 1e-4 (100 s), 0.965 at 10 ns with trtol=1
  (119 s), 0.14 with method=gear at 10 ns and 0.10 at 20 ns (gear's damping pulls the rings together into
  a false lock). KLU and Sparse 1.3 took the same time. The room was bought in the inl bench instead (196
  to 109 CPU-seconds a corner, section CCO).

- **CPU of the benches that this work changed** (CI run of 00b949c unless said; 110 CPU-minutes in all):

  | bench | before | now |
  |---|---|---|
  | inl | 196 s at tt | 103 to 155 s a corner (109 s at tt alone) |
  | levels | about 4 s a corner | 18 to 23 s a corner (ring-pair run, both DAC end codes), 7 runs in CI with vcm_floor.toml and its fault |
  | noise | under 10 s | about 8 s more (ring-pair run) |
  | stability | under 10 s | about 1.1 s more (the common-mode step) |
  | trim | 32.9 minutes for 30 samples (a run of this work's first commit, two benches at a time) | 37.5 minutes |
  | lock | about 20 minutes | 20.3 minutes (unchanged deck) |
  | vcm_floor.toml | | 84 s with its fault |

  The trim samples read 65 to 71 s each alone at tt against 52 s before; a scratch search run with the
  bias cell of before and of now took the same analysis time (2.50 against 2.57 s), so the cause is not the
  bias cell, and no run isolated it.

- **The flow timed out on a slower machine.** A fresh-clone CI run of 6bdfe6b (a datasheet change alone)
  read SIGNOFF FAIL for rovcco.toml, in 52 minutes of wall time and 237 CPU-minutes. The flow bench had
  not finished after its 25 minutes, and every other row passed. Cause: that machine is 1.9 times slower
  per core, from the inl bench alone at tt (206 CPU-s against 109, the same INL). Global route took 5.9
  minutes, and detailed routing finished only at about 25 minutes. The channel at fast took 17 of its 20.
  Fix: patience = 2 in signoff/rovcco.toml doubles every time-out. No figure depends on it. The CI run of
  3c1dc91 on the same machine read SIGNOFF PASS for all three configurations, with the figures of the run
  of 00b949c, in 51 minutes and 235 CPU-minutes; its flow took 26.3 minutes. The run of fcc3a4d, slower
  still, took 62 minutes and 301 CPU-minutes, with the same figures; its flow took 32.7 minutes.

## Logic flow

- **Yosys's own reader stopped at the loop in gray2bin.** Fix: the flow reads the SystemVerilog through
  slang (SYNTH_HDL_FRONTEND = slang).
- **-noabc made the block larger and slower to route.** With it synthesis gave 5066 cells (38,900 um2) and
  the whole flow took 23 CPU-minutes; without it 2878 cells (26,200 um2) and about 13 on two cores. The
  flow keeps ABC.
- **Hold at fast was 0.067 ns after the 5 % derate** with HOLD_SLACK_MARGIN = 0.1, on the RST_N removal
  check of an output register, with the input's minimum delay of 0. Fix: a margin of 0.2 ns; the CI run of
  d8dfb44 reads 0.63 and 0.19 ns of hold slack at slow and fast.
- **Time.** The router's pin access runs twice, in global and in detailed routing, about 2.6 CPU-minutes
  each; utilisation and density changed nothing. On one core the flow took 12 minutes in the CI run.
- **A lost ring clock passed the flow** (R27). With RINGP's create_clock misspelt (RNGP) OpenSTA reported
  29 unclocked register pins and 42 unconstrained endpoints and still printed 492.7 ns of setup slack, which
  the figures accepted. Fix: flow/sta.tcl prints check_setup -verbose between two markers, and
  flow/figures.py refuses a log without that report, with any line of it unread or with any warning in it.
  The real flow's report is empty at both corners (tests/cases/flow holds that log and the one with the
  clock lost).

## Model and its bench

The real-number model (model/rovcco_model.sv) is written in the circuit's own currents. Its parameters come
from four block runs that the model bench makes at each corner, each block loaded by its next stage: the
front end swept over +-600 nA with its V-I drains into the two ring mirrors and the DAC's common current
beside them (IT, Ioff, k(Iin)), the trim DAC into the ring mirrors at codes 32, 0 and 63 (Iu), and one ring
fed through its mirror, with its own supply filter and the logic's pin as load, at 4 to 18 uA (F). The
transistor reference is a fifth, separate run of the whole analog top at -600, 0 and +600 nA from ring
periods, so a slip between blocks reaches the reference and not the model (design review R6).

- **k is not constant.** The front end's k falls from 8.17 at zero input to 8.07 at +-600 nA at tt (1.2 %),
  so the model keeps it as a table against Iin; the compression is odd-order and shows as the model's
  third harmonic.
- **F between table points.** F is interpolated as a power law between points 2 uA apart, which follows
  the ring's own curvature (f about I^0.91) where a straight line would cut under it.
- **The ring table ran out of its record at slow.** The 14 to 18 uA points were sized at 0.055 MHz per uA,
  and the slow ring is slower there, so the 16th edge fell after the run's end. Fix: records sized at
  0.045 MHz per uA.
- **Model against transistors.** gain_err_pct reads +0.006 / -0.023 / +0.038 % at tt / slow / fast (runs of
  `signoff sim` on the merged extraction, 2026-12-23). The static reference gain (0.99902 / 1.09806 /
  0.91781 count/nA) lies within 0.25 % of the channel's counted gain (1.00125 / 1.09964 / 0.91870 in the CI
  run of d8dfb44, logic replayed), inside the 0.5 % that design review R15 asks.
- **Ring flicker, simulated** (the ring-noise item). The bench takes .noise of one ring PMOS (w=8 l=0.5)
  and one NMOS (w=4 l=0.5), each a diode at the ring's idle current of 2.65 uA, and the ring's frequency
  sensitivity to a +-10 mV gate shift of one stage's PMOS and NMOS (0.264 and 0.095 per V at tt), and adds
  all three stages. Referred to the input through the reference's gain it gives 6.7 / 5.1 / 8.9 pA rms in
  0.1 to 10 Hz, close to the 7 pA estimated before; with the front end's 14.7 / 13.4 / 16.3 pA the total is
  16.2 / 14.3 / 18.6 pA against 30.
- **SNDR.** A 600 nA, 1 Hz tone over 10 s (coherent, 0.1 Hz bins) with both noises added as seeded
  sequences reads 63.0 / 59.8 / 58.5 dB. The third harmonic (about -63 dBc at tt, doc/sndr_spectrum.png) sets it, not the noise.
- **Run time.** About 100 s of wall time and 2 CPU-minutes a corner (three ngspice runs side by side, then
  10 s of model time in Icarus, about 40 s).

## Crossings

- **Least headroom margin 72.7 mV at the passives crossing ss devices, low R and C, -40 C, 1.62 V**
  (`make crossings`, doc/crossings.md), against 134.6 mV at slow with high R. The margin is the OTA output
  NMOS's at +-600 nA, where OUTN or OUTP sits at VCM less the swing. Cause: VCM is the replica's NMOS
  diode plus I*RV (0.38 V) plus the replica's source-resistor drop (about 69 mV), about 0.45 V of poly
  drop in all, of which only the part that matches the swing Rf*Iin (0.2 V) cancels. The rest follows
  the resistor corner: VCM reads 276 mV at low R against 395 mV at high R, and the margin moves by 62 mV.
  A mend was thought to need an allowance (0.18 V of the 0.38 V) that does not scale with R, without
  raising VCM at slow, where the out_n margin (134.6 mV) and the CMFB tail's (147.0 mV) leave a window of
  about +-6 mV (an estimate that the attempts below show wrong). A hand estimate (not simulated) of an NMOS in triode with its gate on VDDA in place of
  that part of RV gives about 65 mV more VCM at slow, which the CMFB tail cannot take. Every other row met at the four crossings; start-up at that crossing is 998 us against
  the 1000 us row.
- **The passives crossing mended by a longer RV** (levels bench at tt, slow, fast, slow at 1.98 V, fast at
  1.62 V and both passives crossings, schematic of bias with the extracted core). slow and ss_rc_low share
  devices, temperature and supply and differ only in R, so VCM there is a + b r with r the resistor corner,
  and each margin moved with VCM about one to one. The slow CMFB tail left +46 mV of room for VCM and the
  crossing's output NMOS needed +27 mV; a longer RV raises VCM 1.3 times more at high R than at low R, so it
  fits that window.

  | attempt | RV (w=1) | VCM slow / ss_rc_low | least margin slow | least margin ss_rc_low |
  |---|---|---|---|---|
  | before | l=1284 (0.38 V) | 395 / 276 mV | 136 mV (output NMOS) | 72.7 mV (output NMOS) |
  | 1 | l=1387 | 426 / 300 mV | 115.7 mV (CMFB tail) | 96.2 mV (output NMOS) |
  | 2 | l=1420 (0.42 V) | 436 / 308 mV | 105.9 mV (CMFB tail) | 103.8 mV (output NMOS) |

  RV is now l=1420. The least margin at the locked corners fell from 134.1 to 105.9 mV (slow), so the
  levels row is met with about 6 mV to spare at slow and 4 mV at the crossing. The stability, noise, power
  and start-up rows stayed met at the three corners (pm_cm 56.5 deg at fast, start-up 769 us at fast).
- **`make mismatch30` stopped at once when `make crossings` started beside it.** Cause: both ran their
  `extract` step, and signoff refuses a second extraction into the same folder while one runs. Fix: the
  outside-CI targets run one at a time, or the second with `make -o extract`.

## The common-mode loop widened and the core redrawn

The headroom window was widened on its top side first (design review R42): the CMFB degeneration went from
75 to 35 kOhm (35 mV at 1 uA). That raised the error pair's effective transconductance by about 1.6 and
pm_cm on the extracted core fell from 58.8 / 56.5 to 53.3 deg at tt / fast, below the 55 deg row. The
VCMFB pole (the CMFB diode against the first-stage load gates, about 1.3 pF) then had to move up (R21).

Attempts, schematic core, pm_cm at fast / at sf, 85 C, 1.98 V (58.4 / 57.2 deg with the 35 kOhm alone):

| attempt | pm_cm | noise at tt |
|---|---|---|
| diode and load source resistors halved together | 61.0 / 59.9 deg | 15.9 pA |
| the same resistors quartered | 62.4 / 61.3 deg | |
| sense bypass 15 x 15 um (0.45 pF a side) | 62.2 / 60.7 deg; 20 um gave no more | |
| loads at l=4 (W/L kept) | 73.8 / 73.4 deg | 17.8 pA |
| loads at l=5 | 70.7 / 70.0 deg | 16.4 pA |
| loads at l=6 | 67.0 / 66.1 deg | 15.6 pA |
| loads at l=6 with the 15 um bypass (built) | 71.2 / 70.1 deg | 15.6 pA |
| diode to load ratio 1:1.5 | no operating point in window: 3 uA of loads from a 1 uA diode on the fixed 2 uA tail | |

The built change: loads w=9 l=6 (gate area 96 to 54 um2 a device, W/L 1.5 and the 33 kOhm source resistors
kept), the diode and its dummy w=3 l=6 (the 1:3 ratio kept), the sense bypass 15 x 15 um, and a labelled
50 fF wire estimate on the VCMFB-VLG join in frontend (and in the stability deck). The sense now stays at
0.75 of the output common mode past the crossover against the error device's gate, where it was 0.57.

- **The sense resistors now use the model and length that the layout draws** (R23):
  res_high_po_0p35, l=3146 for 3.5 MOhm. Magic writes each segment's l equal to its drawn body, not body
  + 0.16; the 21 um more in the schematic's l stands for the 39 extra segment heads of the 40 drawn
  segments. On the old circuit the generic model against the 0p35 one moved pm_cm by only about 0.1 deg,
  because the bypass capacitors carry the sense at the crossover, so the model error was never part of
  the wiring's share.
- **core_loop on the schematic and on the extraction** (R23), the redrawn core: 73.2 / 76.7 / 69.4 deg against
  69.6 / 73.5 / 65.1 deg at tt / slow / fast. The wiring now costs 3.1 to 4.3 deg, against 5.2 deg at fast before.
- **MIM plate overlaps** (R24). On a copy of the extracted netlist at fast, the four capacitances that Magic
  adds between each MIM's plates (OUTP-ZP 121 fF, OUTN-ZN 120 fF, OUTP-VCMS 20 fF, OUTN-VCMS 21 fF) were
  removed: pm_cm fell from 65.1 to 64.0 deg. Magic's netlist reads the margin about 1 deg high; the
  sign-off keeps it.
- **A closed-loop common-mode step** in the stability bench: 100 nA into each core output, the loops closed.
  At ff, 1.62 V, 85 C the common mode moves by 1.88 mV, overshoots by 5.1 % and settles within 1 % in
  2.68 us; over the locked corners and every crossing the overshoot is 2.0 to 6.1 % and the settling 2.1 to
  3.8 us. It adds about 1.1 s of ngspice time a corner.
- **The noise row moved from 14.66 to 15.55 pA at tt**: the shorter loads give more flicker (the core's
  share went from 6.7 to 8.5 pA).

The core was redrawn (R25, R34): VSS p+ guard rings around the input pair and around the V-I quad, a p+
tap strip along the top n-wells, a VDDA n-well guard on the left edge where ICP and ICN leave the core
(the side where the rings will sit), and the nulling resistors between the two Miller capacitors. Nets
whose spans do not overlap share a track, so the channel has 19 tracks for 34 nets. The cell is 301.5 x
146.5 um (44,182 um2, from 61,461). The failures met while drawing it:

- **The nulling resistors' dummies were left floating** once they moved, because the substrate tap strip
  no longer reached them. LVS passed, but ngspice met a singular matrix, every stepping method failed and
  the fallback gave a false operating point (VBP 0.82 V, VCM 6 mV). Fix: the tap strip runs under the right
  Miller capacitor to the dummies.
- **The input pair's guard ring was drawn under the top tap strip**, and the two contact rows clashed (403
  licon.2 and ct.1_b errors). Fix: the ring's top side is left to the strip.
- **MIM to unrelated met3 (capm.11, 1.34 um)**: the nulling resistors' leads ran too close to the plates.
  Fix: gaps of 1.4 to 1.6 um.
- **met3 minimum area (m3.6)**: the guard's drop to the VDDA track had zero length. Fix: it starts 1 um
  below the track.
- **LVS on the sense chain**: LVS compares a series chain's summed body with the schematic's l. A head
  correction for 48 segments (l=3562) against 40 drawn segments (3125 um) failed by 14 %. Fix: the
  schematic's l follows the drawn chain.
- **Drop collisions**: the right Miller capacitor and the nulling resistors sit under the load row, and
  their drops met the loads' drops. Fix: a drop slides along its own strap, a resistor array slides right
  until its drops are free, and the sense pair slides until no drop crosses its plates.
- **The Miller fault's build would have redrawn the whole cell** when placement followed the Miller size,
  a build failure instead of a pm_cm catch. Fix: the Miller capacitors sit in a fixed 37 um room. With the
  fault (plates 3.7 um) pm_cm reads -16.2 / -17.2 / -12.7 deg at tt / slow / fast.

## Long overload

The start-up row's overload lasts 2 ms. A sensor held in overload longer leaves more charge on the double
layer, so `make overload` (benches/overload.sp, outside CI) holds +1.2 uA and -1.2 uA for 20 ms each from the
operating point and takes the recovery time after the release with the start-up bench's settled conditions
(design review R32). Run of 2026-12-23, 18:20 UTC, core extracted, the other blocks schematic:

| corner | recovery after +1.2 uA / -1.2 uA (us) |
|---|---|
| tt | 260 / 260 |
| slow | 555 / 555 |
| fast | 405 / 405 |
| ss, 85 C, 1.62 V | 509 / 509 |
| ff, -40 C, 1.62 V | 424 / 424 |
| ff, 85 C, 1.62 V | 525 / 525 |
| sf, -40 C, 1.62 V | 2264 / 2263 |
| sf, 85 C, 1.62 V | 453 / 453 |
| fs, -40 C, 1.62 V | 432 / 432 |
| fs, 85 C, 1.62 V | 525 / 525 |

At sf, -40 C, 1.62 V a 20 ms overload takes 2.3 ms to recover, over twice the 1000 us of the start-up row,
as the design review's reading foresaw. Its reading gives the cause (no run here isolated it): there the
output carries only about 0.9 of the 1.2 uA, so the rest charges the double layer for the whole overload,
and that charge can only leave through Rf at the output's remaining drive. The start-up row keeps its 2 ms case (691 us at that crossing),
and the 20 ms figure is stated in the datasheet as a recovery time, not a row.

## Budgets that moved from the plan, and why

Figures from the schematic runs named in the README's results table (CI run) and in the sections above.

| budget | plan (the architecture) | now | reason |
|---|---|---|---|
| Rdeg | about 76 kOhm (gm Rdeg about 22) | 68 kOhm | the V-I devices give gm Rdeg of about 9.5 at 10 uA; k = 8.1 needs the lower Rdeg |
| VCM at slow / tt / fast | 0.40 / 0.50 / 0.70 V | 0.442 / 0.679 / 0.910 V | centred between the ceiling and floor replicas; every level margin is at least 149.1 mV at the corners and 131.8 mV at the crossings (levels bench) |
| OTA + CMFB current | 12 uA | 14 uA | two 1 uA keep-alive units hold the first-stage nodes up when the input pair is cut off (design review R2) |
| IREF and bias | 3 uA + 1 uA replica | about 7.3 uA | the centred VCM's three replicas, two followers and their sinks (plan's first estimate 7 uA) |
| rings and buffers | 10 uA | about 6 uA for both rings | the current-fed ring draws its mirror's current plus about 0.2 uA for its first buffer |
| total power at tt | 87 uW (93 with the centred VCM) | 89.1 uW | the lines above |
| Kcco | about 0.27 MHz/uA | about 0.25 MHz/uA at tt | the current-fed ring's swing grows with its current; the ratio code divides it out |
| S0 | about 1400 | 1416 | set from the channel bench at tt, for G0 = 1.000 count/nA |
| DAC unit | about 18.5 nA | 18.6 / 18.1 / 19.0 nA at tt / slow / fast | as built; step 2.1 to 2.7 nA over the corners and samples |
| noise (pA rms at tt) | OTA 10, V-I 6, tails 6, mirrors 16, DAC 2, rest 3 | OTA 6.5, V-I 1.8, tails 3.2, mirrors 12.6, rest 0.6 (14.7 in all); the ring's own inverters about 7 (a calculation outside any bench); the DAC not simulated | noise bench |
| noise groups on the extracted core (pA rms at tt) | as above | tails 3.2, mirrors 12.6, feedback network 0.5, core and the rest 6.7 (14.7 in all; 14.7 on the schematic too) | the noise bench takes its groups from the blocks that stay schematic (design review R17) |
| common-mode margin at fast | at least 55 deg | 69.4 deg on the schematic, 65.1 extracted (core_loop) | the loads at l=6 and the 15 um sense bypass moved the VCMFB pole up; the redrawn core's wiring costs 3.1 to 4.3 deg |
| channel bench CPU a corner | 8 minutes | about 7 minutes alone at tt (396 s) | the -600 nA level is a 2 ms power-up that must carry the counter wrap at slow; the logic's edges are replayed in Icarus, which halved the run |
| lock bench CPU a corner | about 7 minutes (first cut) | about 8 minutes | a 5 ns step is needed to remove the solver's pull between the rings |

## Blocks

Each block's netlist keeps the reason for each size beside its devices. The notes below hold the design
equations, how the values were chosen and the runs that checked them.

### Bias

The bias cell contains the IREF diode, the PMOS unit reference (VBP) and the VCM generator. It has no self-biased loop, so every current in it is a ratio of the bench's IREF.

The PMOS current unit is the reference of every VBP-gated source in the front end. It is a pfet_01v8 w=16
l=8 (one finger) with its gate on VBP and its source returned to VDDA through a res_high_po w=1 l=308 (about
101 kOhm). It carries 1.0 uA, set by the IREF ratio through the NMOS w=2 l=4 sink below the diode. The 0.1 V
across the source resistor sets the unit current by a poly ratio and halves the PMOS threshold-mismatch
term. A source of N units is one device w=16N l=8 nf=N and one resistor w=N l=308. The resistor has the same
squares at N times the width, and w is at least 1 um, where the sheet resistance no longer depends on width,
so the units match by area.

VCM is centred in the headroom window (design review R40 to R45). Three replicas, each fed by VBP units
and sunk by copies of one NMOS reference (w=16 l=16, fed by a PMOS unit), give the window's ends:

- the ceiling, a replica of the CMFB tail line: a PMOS unit scaled 5/4 in width with 4/5 of its source
  resistor carries 1 uA at 0.8 of its saturated current, so it sits just under Vds,sat; below it 55 kOhm
  (the 35 kOhm degeneration plus the 20 mV that the smaller resistor does not drop), the lvt w=8 l=4 pair
  device with its body on the tail node, and a 30 kOhm offset resistor. Its follower is an lvt w=40 l=4 at
  1 uA, whose level-shift diode (w=25, 0.25 uA) runs at 1/2.5 of its density and takes off the rest of the
  Vds,sat offset (n Ut ln 2.5);
- the floor's V-I drain line: a ring-mirror replica (w=17.3 l=8 with w=1 l=250) sized for 16.6 uA (the V-I
  current plus the DAC's at an end code), a V-I replica (w=2.41 l=1 at 0.1 uA), the swing as XRV (w=1
  l=490, the only poly drop in the line) and a level shift (w=6 l=4 at 6 times the follower's density) for
  the V-I device's Vds,sat;
- the floor's output NMOS line: one unit into a w=10 l=4 diode at 4 times density (the output device's
  Vds,sat) on XRO (w=1 l=564, the swing).

The floor is the larger of its two lines, taken by two lvt followers (w=40 l=4) on one 1 uA tail. VCM is the
midpoint of two matched 1 MOhm res_high_po halves (w=0.5 l=1500) between the two buffered ends, so a shift
of one device type moves VCM by half of it, and no loop is added. The followers and level shifts have their
body on their source, so a drawn bias cell needs isolated p-wells (deep n-well) for them. The cell draws
7.25 uA against 2 uA before; power at tt rose from 79.9 to 89.1 uW.

VCM is decoupled by a 40 x 40 um MIM (3.2 pF), which holds it still above about 0.2 MHz, below the
common-mode crossover.

The levels bench (benches/levels.sp) now holds the trim DAC at codes 0 and 63 (R31), holds the ring-mirror
outputs at the rings' own virtual-ground voltage from a ring-pair transient in the deck (R30; code 63's
voltage interpolated, since the DAC only swaps its current between ICP and ICN), counts the mirror
outputs' margins, and prints the window's ceiling, floor and VCM. The noise bench holds the mirror outputs
at the same voltage (14.64 pA at tt against 14.64 with the old 1.0 V). Least margin, the line that sets it,
VCM and the window, bias as its schematic, core extracted (crossings from `make crossings`, doc/crossings.md):

| condition | least margin | set by | VCM | window |
|---|---|---|---|---|
| tt | 269.9 mV | CMFB tail | 679 mV | 562 mV |
| slow | 149.1 mV | CMFB tail | 442 mV | 333 mV |
| fast | 228.3 mV | OTA load (independent of VCM) | 910 mV | 786 mV |
| fs, 85 C, 1.62 V (narrowest) | 131.8 mV | CMFB tail (V-I drain 132.2) | 826 mV | 264 mV |
| sf, -40 C, 1.62 V | 138.0 mV | CMFB tail | 402 mV | 277 mV |
| ss, 85 C, 1.62 V | 140.7 mV | CMFB tail | 608 mV | 303 mV |
| ff, 85 C, 1.62 V | 149.2 mV | V-I drain | 742 mV | 310 mV |

Over 10 mismatch samples (`make mismatch-levels`, seed 4, doc/mismatch.md) VCM's sigma is about 3.2 mV at
slow and at the two narrowest crossings, so the rule of a window of at least 2 x (115 mV + 3 sigma) asks
249 mV at fs, 85 C, 1.62 V, where the window is 264 mV nominal and 252 mV at the worst sample.

Failures met on the way:

- **The ceiling chain collapsed.** A w=8 l=16 sink taken as an IREF copy drew 26 % more than the w=2 l=4
  IREF diode, because the model bins by L. Fix: sinks copy at the same L.
- **The replica tail unit sat at a corner-dependent point of its curve.** Widening it by 5/4 with the same
  source resistor raised its saturated current by only 7 % through the degeneration. Fix: the width and
  the resistor scaled together, and the missing 20 mV moved into the degeneration replica.
- **The ceiling follower's current source ran out of headroom at fs, 85 C, 1.62 V**, from about 0.2 V of body
  effect with the follower's source near 1 V. Fix: body on source. The density offset first had the wrong
  sign, which put the ceiling about 55 mV high.
- **The V-I floor replica read +70 mV cold and -24 mV hot**: its level-shift diode's source sat about 0.4 V
  from the follower's, so their body effects differed. Fix: body on source in the floor's followers and
  level shifts.
- **VCM's sigma was 10.5 mV**, because the sinks copied IREF while the units they balance copied VBP. Fix:
  the NMOS sink reference fed by a PMOS unit (3.2 mV).
- **The first levels deck took 76 CPU-seconds a corner**: six free-running rings at reltol 1e-4, two
  transients and a netlist re-expansion at every reset. Fix: one transient at reltol 1e-3 (VG within about
  1 mV), `alter` in place of alterparam and reset, replica currents copied by current-controlled sources,
  code 63 interpolated: 18 to 23 s a corner (about 4 s before). The noise bench's ring run adds about 8 s.
- **The first mirror-output replica ran backwards**: i(VOP) is negative. Fix: a current-controlled source of
  gain -1.
- **The noise deck lost its plots** after the ring transient, which renumbers them. Fix: `setplot previous`.
- **The RV decimal-point fault was no longer caught** (R44). Because the floor is a maximum, a ten times
  shorter RV only brings the V-I line down to the output NMOS line (100.6 mV at ss, 85 C). Fix: the fault
  now narrows the V-I replica's sink from w=16 to 1.6, which removes the V-I line, and it is judged in
  signoff/vcm_floor.toml at ss, 85 C and fs, -40 C (both 1.62 V, R and C high), where that line binds:
  56.0 / 79.0 mV with the fault against 140.8 mV without. At tt, slow and fast it leaves 218 / 162 / 229 mV,
  hidden behind the output NMOS line as the review foresaw.

### OTA

The OTA is a fully differential two-stage Miller amplifier with an lvt PMOS input pair and an NMOS
common-source output stage. INP up lowers OUTN and raises OUTP, and Rf runs from OUTN to INP and from OUTP
to INN in the frontend. The common mode is set on the first stage's NMOS loads, whose gates (VLG) are joined
to the CMFB output in the frontend.

Two PMOS keep-alive units feed the first-stage nodes A1 and A2. A saturated output can pull the inputs to
VDDA and cut the input pair off (design review R2). The CMFB then turns the loads off, the keep-alive units
still hold A1 and A2 up, and the output stage pulls the outputs back down.

Every bias current is made of VBP units (see the bias cell).

| branch | current |
|---|---|
| input tail | 4 uA |
| keep-alive | 2 x 1 uA |
| output stage | 2 x 3 uA |

The first-stage loads carry 3 uA each (2 uA from the pair and 1 uA from the keep-alive unit). Each is an
nfet w=12 l=8 made of 6 fingers of the CMFB diode's 2 um finger, so the ratio of 3 comes from repeated
fingers. W/L = 1.5 keeps Vds,sat well under the ~0.45 V at which A1 and A2 sit. The 33 kOhm source resistors
(0.1 V) cut the loads' flicker that reaches the input (gm,eff/gm1 ~0.2).

The stability bench (benches/stability.sp) on the schematic, with its real loads, gives a DC gain of about
78 dB and a GBW of 3.2 / 2.9 / 3.6 MHz at tt / slow / fast, against the 1.25 MHz minimum of the architecture
(section Stability and start-up).

### CMFB

The CMFB senses the output common mode with a resistive average of OUTP and OUTN, 3.5 MOhm a side. This is
at least 10 Rf, so it loads the outputs by under a tenth of Rf. The sense is linear over the whole output
swing and with the first stage saturated (design review R2). Each side is bypassed by 0.2 pF so that the
sense stays flat past the common-mode crossover.

The error amplifier is an lvt PMOS pair with 75 kOhm source resistors and compares VCMS against VCM. Its
transconductance is set mostly by the poly, so it is linear over about +-0.2 V. The VCMS-side drain feeds
the NMOS diode VCMFB, whose mirrors are the OTA's first-stage loads (ratio 3). When VCMS rises, the diode
carries less current and the loads sink less, so A1 and A2 rise, the output stage sinks more and the outputs
come down. With both outputs at VDDA the VCMS-side device is off and so are the loads. The keep-alive units
then lift A1 and A2 and the outputs come down, so there is no stuck state. The common-mode loop closes
through the OTA's Miller capacitors (one integrator).

The 75 kOhm degeneration (75 mV at 1 uA) sets the common-mode loop gain, with the crossover at about 0.3 MHz,
below the output pole. It leaves the tail at least 130 mV at slow in the levels bench. 100 kOhm left the tail
at 100 mV in a mismatch sample, and 50 kOhm cost 4 deg of common-mode margin at fast.

Runs on the schematic (common-mode loop from the stability bench, common-mode error from the levels bench):

| figure | tt | slow | fast |
|---|---|---|---|
| CM crossover (MHz) | 0.34 | 0.31 | 0.37 |
| CM phase margin (deg) | 68 | 71 | 64 |
| common-mode error (mV) | -6 | -4 | -7 |

Over mismatch seeds 3 and 5 at slow and fast the margin read 63 to 72 deg. Rounded, the three margins are
the readings with the loop probes on the OTA's own pins (67.64 / 71.44 / 63.57 deg). The entry on the loop
probes in the section on the drawn core gives the lower readings at the core's ports, which the rows use.

### V-I pair

The V-I pair is two pfet_01v8_lvt w=400 l=1 (20 fingers of 20 um). Rdeg and the two 10 uA tails are outside
the cell, in the TIA network. The OUTN-gated device has source SP and drain ICP, so positive Iin lowers OUTN
and raises ICP. Each device sits in its own n-well tied to its source, because the top chain of the
architecture (section Levels) has no room for body effect at slow.

At 10 uA a device has a gm of about 0.14 mS (gm Rdeg ~10), and moderate inversion keeps Vsg low for the top
chain. 400 um^2 a device keeps its Vt mismatch small and its flicker at 1.8 pA rms input-referred from 0.1
to 10 Hz (noise bench, benches/noise.sp, at tt).

### Core

The core is the drawn leaf cell and contains the OTA, its CMFB and the V-I pair. The CMFB output (VCMFB) and
the first-stage load gates (VLG) are separate ports of the core and are joined in the frontend, so that the
common-mode loop can be broken at the cell's edge once the cell is extracted flat.

### TIA network

The TIA network contains the feedback network, the V-I degeneration and the V-I tails around the core. Rf is
330 kOhm (res_high_po w=1 l=1015, 1 um wide for matching of the gain), and Cf is 50 fF, which puts
1/(2 pi Rf Cf) at about 9.6 kHz, above the differential crossover (about 3 kHz). Rdeg is about 68 kOhm and,
with gm Rdeg ~9.5 at 10 uA, gives k ~8.1. Each V-I tail is 10 PMOS units (10 uA) with a 10.1 kOhm source
resistor. The nets that leave the drawn core carry estimated wire loads of 50 fF on each output and input.

### Frontend

The frontend joins the drawn core to its TIA network, and it joins the CMFB output to the first-stage load
gates outside the core. Its transfer is

- OUTP - OUTN = 2 Rf Iin (+-0.2 V at +-600 nA),
- ICP = IT + k Iin and ICN = IT - k Iin, with k ~8.1.

The V-I drains carry 100 fF each of estimated wire load to the ring mirrors and the DAC.

### Trim DAC

The trim DAC is a 6-bit binary-weighted current-steering DAC in offset binary, with code 32 at mid-scale.
Bit n (TRIMn) has a current source of 2^n units, with I_u ~18.5 nA. TRIMn high (VDDA) steers it to ICP and
TRIMn low (VSS) to ICN, so

    I(ICP) - I(ICN) = (2 code - 63) I_u

and the input-referred trim is (code - 31.5) I_u / k ~ (code - 31.5) x 2.5 nA, with k ~7.4 to 8 (the
architecture, section Offset and trim). A higher code raises ICP, RINGP's frequency and CODE. The common
part, 63 I_u ~1.17 uA, splits between ICP and ICN, which are the ring mirrors' NMOS diode nodes (~0.42 to
0.6 V).

The reference is an nfet_01v8 w=2 l=4 copy of the bench's IREF diode. It sinks ~1 uA from the DAC's own
resistor-degenerated PMOS diode (W_ref = 54 W_u, R_ref = R_u / 54). Every bit source is the same PMOS at the
same current density and with the same voltage across its source resistor, so

    I_n = 2^n I_ref / 54

is set by the W ratio and the poly ratio, not by absolute Vt or R.

The sizes were chosen as follows.

- **Unit PMOS.** pfet_01v8 W_u = 7, L = 5 (35 um^2), which gives 1.0 mV a unit with the kit's Avt of
  5.86 mV um. A bit of 2^n units is one device W = 2^n W_u with nf = 2^n (fingers of W_u), so every bit
  matches by gate area. W_u = 7 is the kit's widest bin (W >= 7 um, L from 4 to 8 um). The model picks its
  bin by the total W, so smaller unit fingers put the bits in different bins (a first cut with W_u = 1.5
  gave bit weights of 1, 2, 5.05, 7.8, ... units). The unit is in weak inversion at 18.5 nA (W/L = 1.4,
  I/gm ~40 mV).
- **Source resistor.** 0.1 V at the unit density. The unit segment is a res_high_po w=0.35 l=180
  (~168.5 kOhm, head included) and carries the MSB (592 nA) at 0.1 V. Bit n's resistor is 2^(5-n) segments
  in series (32 segments and 5.4 MOhm for the LSB), so every bit sees the same 0.1 V and the poly ratio is a
  ratio of identical segments, heads included. The 0.1 V divides the threshold term by ~3.5
  (dI/I = dVt / (I/gm + I R)), which gives sigma(I_u)/I_u ~0.7 % and a sigma of ~0.06 I_u for the mid-scale
  transition (63 units against each other). Segment mismatch (kit 2.06 %/sqrt(w l), 0.26 % a segment,
  0.16 % of a bit's current) adds about as much. The largest step limit is 4 nA, ~1.6 I_u.
- **Reference diode.** W = 54 W_u (nf = 54) and R_ref = 32/54 of a segment (res_high_po w=0.35 l=106.3,
  ~99.9 kOhm with its head), so it runs at the same density and with the same 0.1 V at 1 uA. Its mismatch
  moves the DAC's gain (every bit alike), not its steps.
- **Switches.** pfet_01v8_lvt W=1 L=0.5 pairs, gate at VSS (on) or VDDA (off). The common source X sits one
  lvt Vsg above the gate (0.5 to 0.8 V), at or above ICP and ICN, so the on switch is a cascode or a triode
  switch and the source keeps ~0.7 V of Vsd at 1.62 V. A standard-Vt switch would put X near 1.1 V at tt and
  squeeze the source at slow. An off switch has a Vsg of about -1 V and leaks pA or less at 85 C. No current
  is set here.
- **Inverters.** nfet and pfet_01v8 W=0.42 L=0.5, two a bit (complement and true). They carry static levels
  only, and the TRIM pins see only gates.
- **Bodies.** PMOS on VDDA (one n-well), NMOS on VSS.

The supply current is the 1 uA reference plus 1.17 uA of units, against 2.5 uA for the DAC in the
architecture (section Power).

A scratch deck solved the operating point at each of the 64 codes, with ICP and ICN into the ring_mirror
cell at 10 uA each and with signoff's ngspice start-up file:

| corner | I_u | steps / I_u (no mismatch) | X (MSB, LSB) | VBD |
|---|---|---|---|---|
| tt | 18.62 nA | 0.974 to 1.002 | 0.66, 0.53 V | 0.75 V |
| slow (ss, 1.62 V, -40 C, res high) | 18.07 nA | 0.982 to 1.001 | 0.82, 0.68 V | 0.41 V |
| fast (ff, 1.98 V, 85 C, res low) | 19.01 nA | 0.972 to 1.003 | 0.53, 0.44 V | 1.07 V |

With mismatch (seeds 1 to 20 at each corner) I_u spread from 16.5 to 20.3 nA and the steps from 0.81 to
1.11 I_u. Plain ngspice, whose draws differ, gave steps of 0.76 to 1.19 I_u. The smallest nominal step is
the mid-scale one (31 to 32), because the MSB is ~3 % of a unit light against bits 0 to 4, from the drain
voltages of the bits. In the whole chain (benches/trim_bench.py, 10 mismatch samples at each corner) the steps
read 2.25 to 2.74 nA and the cover 44 to 83 nA.

### Ring mirror

The ring mirror is a 4:1 NMOS current divider between the V-I drain (ICTRL) and one ring (IOUT). ICTRL is
the drain and gate of four unit devices in parallel, and the V-I pair's drain and the trim DAC's steered
units land there. IOUT is one unit device on the same gate and sinks ICTRL/4. All five units are the same
device with the same source resistor, so the ratio is set by repeated identical units (matched by gate area)
and not by a W ratio. The source resistor of each unit (res_high_po, ~18 kOhm) drops about 0.07 V at
15.4 uA, under the 0.1 V that the architecture allows (section Levels).

- **Unit.** nfet_01v8_lvt W=80 (16 fingers of 5 um) L=8. The lvt device keeps V(ICTRL) low for the V-I
  drain (design review R1). With the kit's Avt of 5.5 mV um, 640 um^2 a unit gives 0.22 mV a unit and
  0.24 mV for the 1:4 pair. W/L = 10 puts the unit in moderate inversion at 2.5 to 3.9 uA.
- **Source resistor.** res_high_po w=2 l=110 (55 squares, ~17.9 kOhm). It halves the threshold-mismatch
  term (gm R ~1) and the flicker noise, and w=2 keeps its own mismatch small (2.1 %/sqrt(w l), 0.14 %).

Over 40 samples at tt, at 15.4 uA with IOUT at 1.0 V, the pair mismatch (the ratio IOUT/(ICTRL/4)) has a
sigma of 0.165 %. The systematic ratio at tt with IOUT at 1.0 V is 1.017. It comes from the drain-voltage
difference and is common to both rings.

V(ICTRL) from runs of a scratch deck (typical models, no mismatch, IOUT at 1.0 V):

| corner | 10 uA | 15.4 uA |
|---|---|---|
| tt | 0.479 V | 0.528 V |
| slow (ss, 1.62 V, -40 C, res high) | 0.552 V | 0.602 V |
| fast (ff, 1.98 V, 85 C, res low) | 0.415 V | 0.463 V |

The bottom line of the architecture (section Levels) allows
V(ICTRL at 15.4 uA) <= VCM - 0.22 + |Vtp,lvt| - 0.1. With the planned VCM this is about 0.64 / 0.76 / 0.63 V
at tt / slow / fast, which leaves 0.11 / 0.16 / 0.17 V spare.

### Ring

The ring is one current-fed ring oscillator of the pseudo-differential CCO, with its level-shifting buffer.
ICTRL (the V-I drain plus the trim DAC's share) enters the 4:1 ring mirror. Its output IR = ICTRL/4 (about
2.65 uA idle, 1.4 to 4 uA over the input range) sinks the whole current of the ring from a virtual ground
rail VG. There is no current copy inside the ring, and the ring mirror (degenerated, 640 um^2 units,
0.165 % pair sigma) is the only device that sets the current.

The three inverters sit between VDDA and VG. VG settles where the mean current of the ring equals IR, so
each period moves the charge N C (VDDA - VG) through the ring and

    f = IR / (N C Vsw),   Vsw = VDDA - V(VG),   N = 3.

Vsw is set by the thresholds of the inverter devices (about 1.0 V at tt, 1.1 V at slow and 0.9 V at fast)
and does not follow VDDA. Both rings share Vsw and C, so the logic's ratio (dP - dN)/(dP + dN) divides out
their spread with corner, supply and temperature. Only the P-N difference of Vsw is an offset. Vsw rises a
little with IR (about 60 mV over 1.4 to 3.9 uA at tt), so f ~ IR^0.91, an even-order term that the ratio
compresses.

- **Inverters.** nfet W=4 L=0.5 and pfet W=8 L=0.5. They are wide enough that Vsw stays near Vtn + |Vtp|,
  which keeps V(VG) at or above ~0.5 V at slow for the ring mirror's output. The 2 and 4 um^2 gates (Avt
  taken as ~5 mV um, so ~3.5 and ~2.5 mV sigma a device) keep the P-N difference of Vsw to a few mV of
  ~1 V. Their gate capacitance (~50 fF on a node) is small against the MIM, so C is set by the MIM.
- **VG decoupling.** A 40 x 40 um MIM (~3.2 pF, ~2.8 x the C of a stage) to VDDA holds Vsw against supply
  ripple. The charge of the edges (C Vsw) ripples VG by about 0.2 V peak to peak. The ripple is periodic
  and does not change the charge balance that sets f.
- **Level shift.** N3 swings from VG to VDDA and Q1 from VSS to VDDA. The PMOS is referenced to VDDA and is
  the same device as a ring PMOS, fully on when N3 = VG (Vsg = Vsw, the ring's own drive) and off when
  N3 = VDDA. Its load is a small lvt NMOS sink on the ring mirror's gate (ICTRL), W=1 L=8 without a source
  resistor, ~0.2 uA at idle. The sink caps the crowbar current of the stage and pulls Q1 low in ~10 to
  40 ns. It sets no frequency, because it delays every edge by the same amount.
- **Buffers.** L=0.5 in the first plain inverter keeps its crowbar small on the slow falling edge of Q1,
  and the last inverter drives OUT (~10 fF plus wire).

Scratch runs of this ring alone (ICTRL from a bench current, no mismatch, 10 fF on OUT) at ICTRL = 5.6 /
10.6 / 15.6 uA (IR = 1.4 / 2.65 / 3.9 uA):

| corner | f | mean V(VG) |
|---|---|---|
| tt | 0.41 / 0.72 / 1.03 MHz | 0.87 to 0.81 V |
| slow | 0.31 / 0.57 / 0.82 MHz | 0.56 to 0.51 V |
| fast | 0.53 / 0.92 MHz at IR = 1.4 / 2.65 uA, 1.37 MHz at IR = 4.15 uA | not listed |

At slow the lowest point of the ripple on VG is 0.39 V, where the ring mirror's output still has about
0.3 V of drain-source voltage above its source resistor. At fast the frequency stays under the 2 MHz limit.
Besides ICTRL, one ring draws IR plus about 0.2 uA for its buffer (2.9 uA idle at tt).

A three-stage ring has no stable DC point. Without any .ic it leaves its operating point by itself (scratch
run at tt, idle, first OUT edge at 1.8 us). The benches' .ic kick (n1 = 0, n2 = VDDA) pulls VG to 0 at
t = 0, yet the first whole period after it is within 0.03 % of the steady period (scratch run at tt, idle),
because the large first edges recharge VG through the inverters at once.

The low-frequency noise of the ring is an estimate from scratch runs at tt. f moves with the thresholds of
the inverters through Vsw. A 20 mV gate shift on one device moves f by 0.54 % (PMOS) and 0.17 % (NMOS), which
is 0.27 and 0.083 per V. The gate-referred flicker from 0.1 to 10 Hz, from .noise of one diode-connected
device at 0.3 to 3 uA, is 12 to 15 uV for the pfet (W=8 L=0.5) and 24 to 26 uV for the nfet (W=4 L=0.5).
Six independent devices a ring give 7.8e-6 relative a ring and 1.1e-5 for the P-N difference, about
7 pA rms at the input (IT/2k = 0.625 uA a unit). The noise of the ring mirror, the only current that sets
f, is in the noise bench.

### CCO

The CCO is pseudo-differential, with two identical rings. ICP drives ring P (RINGP) and ICN drives ring N
(RINGN), and positive Iin raises ICP and the frequency of RINGP. Each ring has its own supply branch, an RC
low-pass from VDDA, and its own bias branch (the ring mirror inside the ring cell, which sinks the whole
current of the current-fed ring), so the rings share only VDDA and VSS. The RC keeps the edge currents of
the other ring (inverter and buffer edges) off each ring's supply, against injection locking near zero input
(lock bench, benches/lock.sp).

The filter resistor is a res_high_po w=1 l=12 (~12 squares, ~4 kOhm) and drops ~12 mV at the ring's
~2.9 uA idle current. The frequency of the current-fed ring does not follow its supply, because
Vsw = VDP - V(VG) is set by the inverters, so the drop's ~5 mV move over full scale only shifts VG. The
filter capacitor is a 40 x 40 um MIM (~3.2 pF). With R it puts a pole at ~12 MHz, below the buffer edge rate
and ~17x the ring frequency, and the ring current itself (starved, ~uA) is drawn smoothly.

### Analog top

The analog top (rovcco) contains bias, frontend, trim_dac and cco.

| pin | function |
|---|---|
| VDDA, VSS | analog supply and ground |
| INP, INN | the sensor (Randles cell) between them, with positive Iin flowing out of the sensor into INP |
| IREF | 1 uA from the bench into the NMOS diode of the bias cell |
| TRIM0 to TRIM5 | offset-binary trim code (32 at mid-scale), where a set bit steers its unit to ICP and raises CODE |
| RINGP, RINGN | rail-to-rail ring outputs to rovcco_dig (positive Iin raises the frequency of RINGP) |

The internal nets are OUTP and OUTN (the TIA outputs), ICP and ICN (the V-I drains and ring-mirror inputs,
where the DAC units land), VBP (the PMOS unit gate) and VCM (the common-mode reference of the TIA outputs,
from the bottom-chain replica).

### Logic

The logic (rovcco_dig) has two 14-bit Gray counters (rovcco_gray_counter), one clocked by each ring, and a
2-flop sampler of each count on CLK. The counts are converted from Gray to binary, each ring's first
difference is taken mod 2^14, and the two differences give their sum and the ratio code

    CODE = S0 (dP - dN) / (dP + dN)

in two's complement with 4 fractional bits (16 LSB = 1 count). The ratio divides out what both rings share
(Kcco, supply, temperature, IREF). A faster RINGP (positive input current) gives dP > dN and a positive CODE.

VALID is high for the CLK cycle of each sample whose SUM lies within +-50 % of SUM_NOM and whose rings each
count at least SUM_NOM / 8, and only from the 5th CLK edge after reset, whose sample (edges 2 to 3) starts
after both counters have left their reset synchronisers. A stopped ring or a missing IREF therefore never
reads as a good sample.

S0 = 1416 = 1 / (7.0626e-4 per nA), the ratio (dP - dN)/(dP + dN) per nA that the channel bench
measured on the schematic at the typical corner with the current-fed ring, so the
typical gain is G0 = 1 count/nA.

The counters reset to 16384 - 1500, so every run, short or long, crosses the 14-bit wrap. Each ring's
difference is taken mod 2^14 before the two are combined.

Each Gray counter holds a binary count and its registered Gray code, so the output moves one bit a step and
comes straight from flops. Its reset is asserted at once and released on the ring's own edge.
