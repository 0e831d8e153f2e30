# rovcco: a trimmed current-to-digital channel for amperometric sensors (SKY130)

rovcco is an analog/mixed-signal IP block for a SKY130 microcontroller. It reads the current of an
amperometric electrochemical sensor: +-600 nA full scale over a 0.1 to 10 Hz band. The offset is trimmed
once, at 27 C, and must then stay within +-8 nA. The supply is 1.62 to 1.98 V and the range -40 to 85 C.

The signal path has five parts:
- a fully differential transimpedance amplifier with common-mode feedback;
- a resistor-degenerated V-I stage;
- two current-starved ring oscillators, which form a pseudo-differential CCO (each ring is current-fed:
  its three inverters sit on a virtual ground that its 4:1 mirror sinks);
- a 6-bit current trim DAC;
- a SystemVerilog Gray-count first difference. It turns the two rings' counts into the ratio code
  CODE = S0 (dP - dN)/(dP + dN).

Every current that reaches the rings is set by a ratio from one reference current (IREF), and the code is a
ratio of the two rings. The gain therefore rests on poly-resistor and device ratios, not on absolute values.

The architecture comes from the CCO-based readout front-end for neurochemical sensing (DORSI).
This design, its circuits and its sizes are the project's own.

**Status: the core is drawn.** The core (OTA, CMFB, V-I pair) is laid out by `layout/core.py`, passes DRC
and LVS, and every row of the channel simulates its extraction; the other blocks are schematics. The
model, the logic's own bench and its flow are not built yet; they and every row not met are listed in
`signoff/pending`.

## Block diagram

```
  sensor: Iin || Randles cell (Rs 1k + (Rct 10M || Cdl 100n))        IREF 1 uA        TRIM[5:0]
        |INP                                 |INN                        |                  |
  +-----v-------------------------------------v-----+              +-----v------+     +-----v--------+
  | core (drawn): TIA (ota + cmfb), FD two-stage     |              | bias       |     | trim_dac     |
  |  Miller OTA, lvt PMOS input pair; Rf 330k || Cf  |              | IREF diode,|     | 6 bit, offset|
  |  50f (tia_network) OUTN->INP, OUTP->INN; CMFB    |<-- VCM ------| VBP units, |     | binary, 18.6 |
  |  by resistive average; OUTP - OUTN = 2 Rf Iin    |              | VCM replica|     | nA units     |
  +-----+-------------------------------------+-----+              +------------+     +--+--------+--+
        | V-I (vi_pair, in the core): lvt PMOS pair; Rdeg 68k, 10 uA tails (tia_network)   |        |
        | OUTN-gated device -> ICP = IT + k Iin, ICN = IT - k Iin (k ~ 8.1) --------------+--------+
  +-----v---------------------+          +--------v------------------+
  | ring P: 4:1 lvt mirror,   |          | ring N: the same          |   each ring on its own RC-filtered
  | 3 inverters, current-fed  |          |                           |   supply: cco
  | buffers                   |          |                           |
  +-----+---------------------+          +--------+------------------+
        | RINGP (rail to rail)                    | RINGN
  +-----v-----------------------------------------v------------------+
  | rovcco_dig (SystemVerilog): two 14-bit Gray counters (reset to    |  CLK 1 kHz, RST_N
  | 16384 - 1500), 2-flop samplers on CLK, Gray -> binary, first      |  CODE[15:0]: S0 (dP - dN)/SUM,
  | difference per ring mod 2^14, SUM = dP + dN, ratio code, VALID    |  4 fractional bits; SUM[14:0]; VALID
  +------------------------------------------------------------------+
```

Signs: positive Iin flows out of the sensor into INP. It lowers OUTN and raises ICP, RINGP's frequency and
CODE. A higher TRIM code raises CODE.

## Results

Only what `signoff` prints on its last line counts as sign-off, and only **SIGNOFF PASS** is signed off.
Until every row below is met and every part is built, the verdict of the channel's configuration is SIGNOFF
OPEN at best. The drawn core's own configuration (signoff/core.toml) reads SIGNOFF PASS.

"Extracted" means the drawn core simulated from its extraction (Magic's netlist with the wiring
capacitance, parallel fingers merged) with every other block as its hand-written schematic, in ngspice 45 with
SKY130's models; "schematic" means every block as its schematic. No figure here comes from the model, which is
not built yet. "Run" names the bench in `signoff/rovcco.toml`. Over the 10 mismatch samples of each corner
the trim rows give the range of the offset, the least cover and the largest step.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| function_tt: gain at typical | 0.98 to 1.02 cpn | 1.0008 | | | extracted | channel |
| gain at +-600 nA, untrimmed | 0.765 to 1.225 cpn | 1.0008 | 1.1006 | 0.9175 | extracted | channel |
| offset after one trim at 27 C / 1.8 V (10 samples) | +-8 nA | -0.99 to +0.98 | -0.80 to +0.41 | -1.36 to +1.49 | extracted | trim |
| trim cover (10 samples) | >= 0 nA | 62.6 | 58.9 | 65.8 | extracted | trim |
| trim step, largest (10 samples) | <= 4 nA | 2.43 | 2.29 | 2.60 | extracted | trim |
| static INL, end-point, 9 points | <= 1 % FSR | 0.066 | 0.075 | 0.112 | extracted | inl |
| input-referred noise 0.1 to 10 Hz (.noise) | <= 30 pA rms | 14.67 | 13.35 | 16.30 | extracted | noise |
| the same on the schematic | <= 30 pA rms | 14.67 | 13.35 | 16.30 | schematic | noise, `--schematic` |
| phase margin, differential loop | >= 55 deg | 90.6 | 86.8 | 98.3 | extracted | stability |
| phase margin, common-mode loop | >= 55 deg | 61.6 | 66.0 | 56.6 | extracted | stability |
| core alone: common-mode margin (core.toml) | >= 55 deg | 61.6 | 66.1 | 56.6 | extracted (Magic's netlist) | core_loop |
| analog supply power, IREF included | <= 110 uW at tt | 79.9 | | | extracted | power |
| start-up settling, worst of five cases | <= 1000 us | 713 | 710 | 793 | extracted | startup |
| levels: least headroom margin (project row, R1) | >= 100 mV | 158.2 | 135.7 | 134.1 | extracted | levels |
| ring_lock: least tracking ratio at +-0.5..2 nA (project row) | >= 0.9 | 0.994 | 0.998 | 0.994 | schematic (cco alone) | lock |
| model gain against transistors | +-3 % | not built | | | | model |
| SNDR (stretch, model) | >= 50 dB | not built | | | | model |
| logic bench, reset test, stock flow slack and violations | 0 failures, 0 unknowns, >= 0 ns, 0 | not built | | | | logic, flow |

The channel also shows its start-up from nothing (design review R13): in its -600 nA level VDDA, IREF and
the input ramp from 0 V with no initial condition anywhere. Both rings run by 20.8 / 22.3 / 18.5 us at tt /
slow / fast; the first sample is VALID, with a code 24 to 27 counts from the settled one while the Randles
cell settles, and the next sample's code is within one count.

Source: the CI run of `bash .ci/run` on a fresh clone of 2f6748f on 2026-12-23 (`signoff run
signoff/rovcco.toml`, verdict SIGNOFF OPEN; the open rows are the model, logic and flow rows, listed in
`signoff/pending`; `signoff run signoff/core.toml`, SIGNOFF PASS). Every planted fault was caught: the
Miller capacitors' dropped digit (pm_cm, on the redrawn and re-extracted core), the VCM replica's decimal
point (levels) and the input pair's crossed gates (lvs). The noise on the schematic is from `signoff sim
signoff/rovcco.toml noise --corner tt,slow,fast --schematic`, run on the same netlists that day. `doc/inl_transfer.png` (made
by `tools/plot_datasheet.py` from that run's inl logs, core extracted) shows the static transfer and its INL.

![static transfer and INL](doc/inl_transfer.png)

The drawn core (`make layout-png`, from build/gds/core.gds): 61,461 um2, zero DRC errors in the kit's
KLayout deck and in Magic's full rules, LVS matched (38 devices and 14 ports), 2.54 pF of wiring
capacitance.

![drawn core](doc/core_layout.png)

The corners are:
- tt: tt, 1.8 V, 27 C.
- slow: ss, 1.62 V, -40 C, high R and C.
- fast: ff, 1.98 V, 85 C, low R and C.

Outside CI, `make crossings` ran each block's benches at the crossings (slow at 1.98 V, fast at 1.62 V,
and the passives against the transistors); every row is met there except the levels margin at ss devices
with low R and C (72.7 mV against 100 mV), which stands in `signoff/pending` (doc/crossings.md). The trim
rows at 30 samples a corner with seed 2 meet every row (doc/mismatch.md).

The rows `levels` (design review R1) and `ring_lock` (second review, case 1) are the project's own.

## Commands

Both commands do all of the set-up on a fresh machine of the chip kind. The machine's image must have the
kit in `$PDK_ROOT`, plus ngspice, Icarus Verilog, KLayout's Python module, Magic, Netgen and `signoff`.
`tools/setup.sh` installs what is missing from Debian's packages and PyPI.

- `make channel`: the main job. It draws and extracts the core, then runs the whole channel at the typical
  corner (transistors with the core's extraction, plus the logic by d_cosim): +600 nA from its operating
  point and -600 nA as a power-up from 0 V, side by side, about 10 minutes on two cores. It prints CODE,
  SUM and VALID at each level, the gain and the power-up times.
- `make test`: the tests, which `.ci/run` calls. It runs:
  - the unit tests (pytest);
  - `signoff run` on each configuration in `signoff/` (rovcco.toml: the channel's rows; core.toml: the
    drawn core alone);
  - a print of `signoff/pending`.

Outside CI: `make crossings` (each block's benches at the crossings, written to `doc/crossings.md`),
`make mismatch30` (the trim rows at 30 samples a corner with seed 2, written to `doc/mismatch.md`) and
`make layout-png` (the picture of the core).

`signoff` is a tool the project needs but does not contain: the machine's tested sign-off command (see
`signoff help`). The project writes no runner, parser or judge for what it checks. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## What is where

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: ota, cmfb, vi_pair and core (the drawn core), tia_network (feedback network, degeneration, V-I tails), frontend, bias, trim_dac, ring_mirror, ring, cco, rovcco (the analog top) |
| layout/ | core.py (klayout.db: the drawn core, build/gds/core.gds), plot_core.py (doc/core_layout.png) |
| rtl/ | rovcco_dig (the logic), rovcco_gray_counter, rovcco_cosim (the d_cosim wrapper) |
| benches/ | ngspice decks: inl, noise, stability (also core_loop), power, startup, levels, lock |
| tools/ | channel_bench.py and trim_bench.py (command benches), measure.py (measurement code), merge_fingers.py (the extraction's fingers merged), trim_production.py (the production trim procedure), crossings_record.py and mismatch_record.py (generators of doc/crossings.md and doc/mismatch.md), plot_datasheet.py, setup.sh |
| crossings/ | passives.toml: the passives-against-transistors corners, outside CI |
| tests/ | pytest tests of the measurement code, the generators, the production procedure and the logic (tests/rtl: Icarus cases); tests/faults: the planted faults; tests/cases: inputs the project writes |
| signoff/ | rovcco.toml and core.toml (the configurations), rovcco.limits.toml and core.limits.toml (the locked limits, unchanged copies), pending |
| doc/ | design_review.rst (the review table), design-notes.md (design failures, causes and fixes, budgets), crossings.md, mismatch.md, core_layout.png, inl_transfer.png |

## CI time

Five runs of `bash .ci/run` on fresh clones on 8 cores took 18 to 23 minutes of wall time and 120.2 to 135
minutes of CPU time (user plus system, children included): 459e473 took 20 and 127, 2f6748f (six signoff
runs at a time) 23 and 126, 486cc47 (the lock bench started first) 21 and 135, and 753b42a, whose
configuration is that of the first, 18 and 120.2 (7214 s); 4f9e6ee, the same, 19 and 125. The wall time is inside the architecture's aim of 30 minutes; the CPU time is over its
120 and stands in `signoff/pending`. CI prints both on its last line.

The channel bench takes the largest share, about 50 to 60 CPU-minutes for its three corners. Each corner is
two ngspice runs side by side: +600 nA from its operating point over 1.07 ms, and -600 nA as a power-up
over 2.05 ms, which carries the counter wrap at slow. At tt alone they take 288 s and 558 s; half of each
run is the cost of the ring edges that cross into the logic under d_cosim. The trim bench takes about 33
CPU-minutes for its 30 samples, the lock bench about 8 a corner and inl about 3 a corner. The design notes
(section CI time of the channel bench) give the measurements behind these figures.
