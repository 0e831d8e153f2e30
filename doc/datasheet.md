# rovcco datasheet

rovcco is a current-to-digital channel for amperometric electrochemical sensors, built for a SKY130
microcontroller. It converts a sensor current of up to +-600 nA in a 0.1 to 10 Hz band into a 1 kHz stream
of signed codes of 1 count per nA. A fully differential transimpedance amplifier holds the sensor's two
electrodes at a common potential and turns the current into a voltage. A degenerated V-I stage turns that
voltage into two currents, ICP = IT + k Iin and ICN = IT - k Iin, which a 6-bit trim DAC offsets. Each
current feeds a current-starved ring oscillator through a 4:1 mirror. The logic counts both rings in Gray
code and forms the ratio code

    CODE = S0 (dP - dN) / (dP + dN),    S0 = 1416

from each ring's count dP and dN over one CLK period. The ratio divides out what both rings share (their
capacitance, swing, supply and temperature), so the gain rests on resistor and device ratios and on the one
reference current IREF. The offset is trimmed once at 27 C and 1.8 V through TRIM[5:0].

## Pins

The analog top (cells/rovcco.spice) and the logic (rtl/rovcco_dig.sv) are two blocks; RINGP and RINGN run
between them.

| pin | block | direction | function |
|---|---|---|---|
| VDDA, VSS | analog | supply | 1.62 to 1.98 V analog supply and ground |
| INP, INN | analog | analog | sensor electrodes; positive Iin flows out of the sensor into INP |
| IREF | analog | current in | 1 uA reference, sunk by an NMOS diode (nfet_01v8 w=2 l=4) to VSS |
| TRIM[5:0] | analog | digital in | offset-binary trim code, 32 at mid-scale; a set bit steers its DAC units to ICP and raises CODE |
| RINGP, RINGN | analog to logic | digital | ring outputs, rail to rail; positive Iin raises RINGP's frequency |
| CLK | logic | digital in | sample clock, 1 kHz |
| RST_N | logic | digital in | asynchronous reset, active low |
| CODE[15:0] | logic | digital out | S0 (dP - dN)/(dP + dN), two's complement, 4 fractional bits (16 LSB = 1 count) |
| SUM[14:0] | logic | digital out | dP + dN of the sample |
| VALID | logic | digital out | CODE and SUM are a good sample |

CODE, SUM and VALID after CLK edge n describe the ring counts between edges n-3 and n-2. VALID is high only
from the 5th CLK edge after reset, and only while SUM lies within +-50 % of its design value of 1440 and each
ring counts at least 180, so a stopped ring or a missing IREF never gives a valid code.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| input current | -600 | | +600 | nA |
| signal band | 0.1 | | 10 | Hz |
| IREF | | 1.0 | | uA |
| CLK | | 1 | | kHz |
| sensor load | Randles cell: Rs 1 kOhm in series with Rct 10 MOhm parallel to Cdl 100 nF | | | |

The rows are judged at three corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast
(ff, 1.98 V, 85 C, low R and C).

## Characteristics

Min and max are over the three corners and typ is tt, unless the row says otherwise. "Extracted" is the
drawn core from its extraction with the other blocks as schematics; "schematic" is every block as its
schematic; "model" is the real-number model with its parameters from block runs on the extracted core. The
trim rows are over 10 mismatch samples a corner. Every figure is from the CI run named below the table, by
the bench in the last column of signoff/rovcco.toml.

| parameter | limit | min | typ | max | unit | netlist | bench |
|---|---|---|---|---|---|---|---|
| conversion gain at +-600 nA, untrimmed | 0.765 to 1.225 (tt: 0.98 to 1.02) | 0.9187 (fast) | 1.0013 | 1.0996 (slow) | count/nA | extracted | channel |
| offset after one trim at 27 C and 1.8 V | +-8 | -1.36 (fast) | -0.99 to +0.98 | +1.49 (fast) | nA | extracted | trim |
| trim cover, least of the samples | >= 0 | 58.9 (slow) | 62.6 | 65.8 (fast) | nA | extracted | trim |
| trim step, largest of the samples | <= 4 | 2.29 (slow) | 2.43 | 2.60 (fast) | nA | extracted | trim |
| static INL, end-point, 9 inputs | <= 1 | 0.066 (tt) | 0.066 | 0.112 (fast) | % of 1.2 uA | extracted | inl |
| input-referred noise, 0.1 to 10 Hz | <= 30 | 13.35 (slow) | 14.67 | 16.30 (fast) | pA rms | extracted | noise |
| ring flicker referred to the input, 0.1 to 10 Hz | | 5.1 (slow) | 6.7 | 8.9 (fast) | pA rms | extracted block runs | model |
| noise with the ring flicker, in quadrature | | 14.3 (slow) | 16.2 | 18.6 (fast) | pA rms | extracted block runs | model |
| phase margin, differential loop | >= 55 | 86.8 (slow) | 90.6 | 98.3 (fast) | deg | extracted | stability |
| phase margin, common-mode loop | >= 55 | 56.6 (fast) | 61.6 | 66.0 (slow) | deg | extracted | stability |
| analog supply power, IREF included | <= 110 at tt | | 79.9 | | uW | extracted | power |
| start-up settling, worst of five cases | <= 1000 | 710 (slow) | 713 | 793 (fast) | us | extracted | startup |
| least headroom margin (project row) | >= 100 | 105.9 (slow) | 196.2 | 196.2 (tt) | mV | extracted | levels |
| ring tracking at +-0.5 to +-2 nA, 10 Ohm supply (project row) | >= 0.9 | 0.986 (fast) | 0.989 | 0.998 (slow) | | schematic (cco alone) | lock |
| model gain against transistors | +-3 | -0.023 (slow) | +0.006 | +0.038 (fast) | % | model | model |
| SNDR, 600 nA tone at 1 Hz, 0.1 to 10 Hz (stretch) | >= 50 | 58.5 (fast) | 63.0 | 63.0 (tt) | dB | model | model |
| logic bench: failed checks; output bits unknown after reset | 0; 0 | | 0; 0 | | | RTL with the model | logic |
| setup slack at slow; at fast (5 % derate) | >= 0 | | 492.7; 497.8 | | ns | routed logic | flow |
| hold slack at slow; at fast (5 % derate) | >= 0 | | 0.63; 0.19 | | ns | routed logic | flow |
| routing and antenna violations after detailed route | 0 | | 0 | | | routed logic | flow |

Source: the CI run of `bash .ci/run` on a fresh clone of d8dfb44 (2026-12-23, `signoff run
signoff/rovcco.toml`); the plots below are drawn from that run's logs by `tools/plot_datasheet.py`
(`python3 tools/plot_datasheet.py build/signoff/rovcco doc`), and the routed logic by `make flow-png`.
signoff labels every figure of the channel's configuration "on the schematic" because blocks other than the
core are schematics. The routed logic has 3967 cells (959 of them tap cells) with 28,943 um2 of cell area in
a 73,454 um2 core. Of the 2,737 generic cells that Yosys's `synth` makes of the RTL, 177 are flip-flops; the
rest is mostly the ratio code's combinational divider, which has the whole 1 ms CLK period to settle.

## Transfer and linearity

![static transfer and INL](inl_transfer.png)

The static transfer is taken from ring periods at nine inputs (bench inl), each ring's period averaged over
every whole period of a 30 us window; the channel's own counts over
1 ms agree with it within 0.25 % in gain. The V-I stage compresses by about 1.2 % at full scale and the
ring's frequency follows its current as about I^0.91; the ratio code turns both into a small odd-order
compression, which sets the INL and the third harmonic below.

## Noise

![input-referred noise density](noise_density.png)

The noise row is the .noise estimate of the front end, the V-I stage and the ring mirrors with the Randles
load, with the output taken after the ring mirrors. The rings' own inverters add flicker as frequency noise,
which the model bench sizes from .noise of one ring PMOS and NMOS and the ring's sensitivity to a gate
shift of each; the ring flicker row gives it referred to the input. The two add in quadrature.

## Stability and start-up

![differential and common-mode loop gains](loop_gain.png)

Both loops are broken at the drawn core's ports with the Randles load in place (Middlebrook's double
injection). The common-mode return ratio starts at -180 degrees and its phase rises through its first pole,
as a loop opened at that point with a right-half-plane pole would; the closed loop settles in every start-up
case and channel run, and the margin shown is the angle between the return ratio and -1 at its 0 dB
crossing, as for the differential loop.

![start-up from a supply ramp](startup.png)

The plot shows the supply-ramp case at tt, which settles in about 31 us. The start-up row is the worst of
five cases; the slowest are those with the double layer started at +3 mV and -3 mV.

## Model

![SNDR spectrum from the model](sndr_spectrum.png)

The real-number model (model/rovcco_model.sv) drives the real logic in Icarus. It is written in the
circuit's own currents:

    ICP = IT + 31.5 Iu + (k(Iin) Iin + Ioff/2 + (code - 31.5) Iu)
    ICN = IT + 31.5 Iu - (k(Iin) Iin + Ioff/2 + (code - 31.5) Iu)
    fP = F(ICP) (1 + yP),  fN = F(ICN) (1 + yN)

with k(Iin) and F tabulated from block runs at each corner and yP, yN the rings' flicker. The model bench
compares it with a separate run of the whole analog chain, and runs a 600 nA, 1 Hz tone for 10 s with the
input-referred noise and the ring flicker added as seeded sequences. The third harmonic sets the SNDR.

## Trim

Production trim (tools/trim_production.py) forces zero input, averages 64 codes a trial after dropping three
samples, and searches the trim code by successive approximation, so the part's own gain does not move the
result. It then decides pass or fail, with its own exit status:

| exit status | meaning |
|---|---|
| 0 | trimmed, passed |
| 2 | bad command line |
| 3 | dead channel: VALID low, or SUM outside its window |
| 4 | range: the search stops at code 0 with the average still above zero, or at 63 with it still below |
| 5 | residual: more than half the part's local LSB step plus twice the averaging error |

A rejected part still prints its code and residual. The trim bench runs the same search on the transistors
at 27 C and 1.8 V and then measures offset, cover and step at each corner through that corner's own gain;
the production procedure is also run against the model and the logic in Icarus.

## Logic implementation

![routed logic](flow_layout.png)

rovcco_dig goes through the stock OpenROAD flow on sky130hd (flow/), with CLK at 1 kHz and the two ring
clocks at 2 MHz, asynchronous to each other, and the Gray samplers as the only crossings. The flow times
its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5 % derate.

## Layout of the core

![drawn core](core_layout.png)

The core (OTA, CMFB and V-I pair) is drawn by layout/core.py: 61,461 um2, DRC clean in the kit's KLayout deck
and in Magic's full rules, LVS matched (38 devices, 14 ports), 2.54 pF of extracted wiring capacitance.
