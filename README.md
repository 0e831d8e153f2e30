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

**Status: every part is built.** The core (OTA, CMFB, V-I pair) is laid out by `layout/core.py`, passes DRC
and LVS, and every row of the channel simulates its extraction; the other blocks are schematics. The
real-number model, the logic's self-checking bench and its stock flow are built, and every row of the
specification is met at its corners; `signoff/pending` is empty. The datasheet is `doc/datasheet.md`.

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

"Extracted" means the drawn core simulated from its extraction (Magic's netlist with the wiring
capacitance, parallel fingers merged) with every other block as its hand-written schematic, in ngspice 45 with
SKY130's models; "schematic" means every block as its schematic; "model" means the real-number model with its
parameters from block runs on the extracted core. "Run" names the bench in `signoff/rovcco.toml`. Over the
10 mismatch samples of each corner the trim rows give the range of the offset, the least cover and the
largest step.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| function_tt: gain at typical | 0.98 to 1.02 cpn | 1.0013 | | | extracted | channel |
| gain at +-600 nA, untrimmed | 0.765 to 1.225 cpn | 1.0013 | 1.0996 | 0.9187 | extracted | channel |
| offset after one trim at 27 C / 1.8 V (10 samples) | +-8 nA | -0.99 to +0.98 | -0.80 to +0.41 | -1.36 to +1.49 | extracted | trim |
| trim cover (10 samples) | >= 0 nA | 62.6 | 58.9 | 65.8 | extracted | trim |
| trim step, largest (10 samples) | <= 4 nA | 2.43 | 2.29 | 2.60 | extracted | trim |
| static INL, end-point, 9 points | <= 1 % FSR | 0.066 | 0.075 | 0.112 | extracted | inl |
| input-referred noise 0.1 to 10 Hz (.noise) | <= 30 pA rms | 14.67 | 13.35 | 16.30 | extracted | noise |
| phase margin, differential loop | >= 55 deg | 90.6 | 86.8 | 98.3 | extracted | stability |
| phase margin, common-mode loop | >= 55 deg | 61.6 | 66.0 | 56.6 | extracted | stability |
| core alone: common-mode margin (core.toml) | >= 55 deg | 61.6 | 66.1 | 56.6 | extracted (Magic's netlist) | core_loop |
| analog supply power, IREF included | <= 110 uW at tt | 79.9 | | | extracted | power |
| start-up settling, worst of five cases | <= 1000 us | 713 | 710 | 793 | extracted | startup |
| model gain against transistors | +-3 % | +0.006 | -0.023 | +0.038 | model | model |
| SNDR, 600 nA tone at 1 Hz (stretch) | >= 50 dB | 63.0 | 59.8 | 58.5 | model | model |
| logic bench: failed checks | 0 | 0 | | | RTL with the model | logic |
| logic: output bits unknown after reset | 0 | 0 | | | RTL with the model | logic |
| setup slack, slow / fast Liberty, 5 % derate | >= 0 ns | 492.7 / 497.8 | | | routed logic | flow |
| hold slack, slow / fast Liberty, 5 % derate | >= 0 ns | 0.63 / 0.19 | | | routed logic | flow |
| routing and antenna violations | 0 | 0 | | | routed logic | flow |
| levels: least headroom margin (project row, R1) | >= 100 mV | 196.2 | 105.9 | 168.7 | extracted | levels |
| ring_lock: least tracking ratio at +-0.5..2 nA (project row) | >= 0.9 | 0.989 | 0.998 | 0.986 | schematic (cco alone) | lock |

The model bench also sizes the rings' own flicker from .noise of their inverters: 6.7 / 5.1 / 8.9 pA rms
referred to the input, 16.2 / 14.3 / 18.6 pA with the front end's noise. The channel shows its start-up
from nothing (design review R13): in its -600 nA level VDDA, IREF and the input ramp from 0 V with no
initial condition anywhere; both rings run by 20.8 / 22.3 / 18.5 us at tt / slow / fast, and the first
valid code, at 2040 us, is the measured sample.

Source: the CI run of `bash .ci/run` on a fresh clone of d8dfb44 on 2026-12-23 (`signoff run
signoff/rovcco.toml` and `signoff run signoff/core.toml`, the latter SIGNOFF PASS). That run read SIGNOFF FAIL
for the channel only because the five flow rows, met in it, still stood in `signoff/pending`; they were taken
off, and the final CI run is named under CI time. Every planted fault was caught: the Miller capacitors'
dropped digit (pm_cm, on the redrawn and re-extracted core), the VCM replica's decimal point (levels), the
rings crossed in the analog top (model_gain), the first differences combined before the wrap
(logic_bench) and the input pair's crossed gates (lvs). The plots in `doc/` are drawn from that run's logs
by `tools/plot_datasheet.py`.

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
and the passives against the transistors); every row is met there, the levels margin at ss devices with low
R and C at 103.8 mV after the VCM replica's RV was lengthened (doc/crossings.md, design notes). The trim
rows at 30 samples a corner with seed 2 meet every row (doc/mismatch.md).

The levels figures are from the runs of that change (RV l=1420), after the CI run named above. The rows `levels` (design review R1) and `ring_lock` (second review, case 1) are the project's own.

## Commands

Both commands do all of the set-up on a fresh machine of the chip kind. The machine's image must have the
kit in `$PDK_ROOT`, plus ngspice, Icarus Verilog, KLayout's Python module, Magic, Netgen and `signoff`.
`tools/setup.sh` installs what is missing from Debian's packages and PyPI.

- `make channel`: the main job. It draws and extracts the core, then runs the whole channel at the typical
  corner (transistors with the core's extraction; the ring, clock and reset edges recorded there are
  replayed into the logic in Icarus): +600 nA from its operating point and -600 nA as a power-up from 0 V,
  side by side, about 5 minutes on two cores. It prints CODE, SUM and VALID at each level, the gain and the
  power-up times.
- `make test`: the tests, which `.ci/run` calls. It runs:
  - the unit tests (pytest);
  - `signoff run` on each configuration in `signoff/` (rovcco.toml: the channel's rows; core.toml: the
    drawn core alone);
  - a print of `signoff/pending`.

Outside CI: `make crossings` (each block's benches at the crossings, written to `doc/crossings.md`),
`make mismatch30` (the trim rows at 30 samples a corner with seed 2, written to `doc/mismatch.md`),
`make flow` (the logic through the stock flow alone), `make model-params` (the model's typical parameters,
`model/params_tt.txt`, from the model bench at tt), `make layout-png` and `make flow-png` (the pictures of
the core and of the routed logic), and `python3 tools/plot_datasheet.py build/signoff/rovcco doc` (the
datasheet's curves from a CI run's logs; it needs matplotlib).

`signoff` is a tool the project needs but does not contain: the machine's tested sign-off command (see
`signoff help`). The project writes no runner, parser or judge for what it checks. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## What is where

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: ota, cmfb, vi_pair and core (the drawn core), tia_network (feedback network, degeneration, V-I tails), frontend, bias, trim_dac, ring_mirror, ring, cco, rovcco (the analog top) |
| layout/ | core.py (klayout.db: the drawn core, build/gds/core.gds), plot_core.py (doc/core_layout.png) |
| rtl/ | rovcco_dig (the logic), rovcco_gray_counter |
| model/ | rovcco_model.sv (the real-number model of the analog chain), params_tt.txt (its typical parameters, generated by `make model-params`) |
| benches/ | command benches: channel_bench.py, trim_bench.py, model_bench.py, logic_bench.py; ngspice decks: inl, noise, stability (also core_loop), power, startup, levels, lock, overload (outside CI); testbenches: tb_rovcco_logic.sv (the logic bench), tb_rovcco_model.sv (the model bench's), tb_channel_replay.sv (the channel's edges into the logic) |
| flow/ | the stock ORFS configuration for sky130hd (config.mk, rovcco_dig.sdc), run.sh (the flow bench), sta.tcl and figures.py (its timing and figures), plot_routed.py (doc/flow_layout.png) |
| tools/ | simulation.py (netlist assembly and the deck runner of the command benches), measure.py (measurement code), merge_fingers.py (the extraction's fingers merged), trim_production.py (the production trim procedure), crossings_record.py and mismatch_record.py (generators of doc/crossings.md and doc/mismatch.md), plot_datasheet.py, setup.sh |
| crossings/ | passives.toml: the passives-against-transistors corners, outside CI |
| tests/ | pytest tests of the measurement code, the generators, the model, the logic, the flow's figures and the production procedure; tests/rtl: the model's known-answer testbench; tests/faults: the planted faults; tests/cases: inputs the project writes |
| signoff/ | rovcco.toml and core.toml (the configurations), rovcco.limits.toml and core.limits.toml (the locked limits, unchanged copies), pending |
| doc/ | datasheet.md, design_review.rst (the review table), design-notes.md (design failures, causes and fixes, budgets, block notes), crossings.md, mismatch.md, and the PNG plots |

## CI time

The final CI run, of 9e00bb1 (after the RV change), read SIGNOFF PASS for both configurations in 23 minutes of wall time and 106 CPU-minutes. The CI run of d8dfb44 on a fresh clone on 8 cores took 23 minutes of wall time and 103 minutes of CPU time
(user plus system, children included), inside the architecture's aim of 30 and 120; CI prints both on its
last line. Five earlier runs, before the model, the logic bench and the flow, took 120 to 135 CPU-minutes.
Two changes made the room: the channel bench replays the edges it records into the logic in Icarus instead
of running the logic inside ngspice, which halved each run (about 7 CPU-minutes a corner now), and the lock
bench runs at reltol 3e-4. The flow runs on one core (12 minutes in that run), the model
bench takes about 2 CPU-minutes a corner and the trim bench about 33 for its 30 samples. The design notes
(section CI time of the channel bench) give the measurements behind these figures.
