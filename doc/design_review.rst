Design review table
===================

Every finding of the reviews of the plan, with its severity, the fix (or the reason for none), the test or
run that covers it, and its status. The first round (R1 to R12) was held on the plan before any circuit
existed; S1 is the case of the second review of the plan; R13 to R20 come from the review of the first cut
against the drawn core, the model and the flow; RN is the ring-noise item that the first cut left open; R21 to
R34 come from the review of the built channel, R40 to R45 from its runs at the corners beyond the recorded
crossings and R46 from a power-up with the sensor's current already flowing. "Schematic" means the
hand-written netlists in ngspice with junction areas and estimated wire loads; "extracted" means the core's
layout extracted with its capacitance, the rest schematic.

Severity: high (a row or the function fails, or a failure is hidden), medium (a row's margin or a figure's
meaning is at risk), low (cost or clarity).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, status
   * - R1
     - The V-I drain (ring-mirror diode) rises above gate + abs(Vtp) at full scale; at fast the V-I device
       leaves saturation and gain and INL fail.
     - high
     - VCM from a replica of the bottom chain; lvt pairs; lvt ring mirror with under 0.1 V of degeneration.
     - Row ``levels`` (least margin >= 100 mV) at every corner. Fixed.
   * - R2
     - After an overload or a saturated start-up the CMFB sense steers fully and the outputs stick at VDDA,
       also as a DC solution.
     - high
     - Resistive CMFB sense (3.5 MOhm a side), linear over the whole swing; keep-alive units hold the
       first-stage nodes up; every .op bench checks common mode and V-I currents first.
     - Row ``startup``: outputs and inputs started at VDDA, and +-1.2 uA overload released. Fixed.
   * - R3
     - Kcco ~ 1/(C VDDA): at ff, 1.62 V, 85 C, low C the first difference alone reads 1.26 x typical.
     - high
     - CODE = S0 (dP - dN)/(dP + dN) divides out what the rings share.
     - Cases of the division in the logic bench; row ``gain``; the channel's gain at that crossing, ff,
       1.62 V, 85 C, low R and C: 0.950 count/nA, inside the gain row (doc/crossings.md, extracted core).
       Fixed.
   * - R4
     - Ring-path currents are referred to the input by IT/2k, so mirror noise was under-budgeted.
     - medium
     - Noise output after the ring mirrors; budget rebalanced (mirrors 16 pA).
     - Row ``noise`` with each block's share printed. Fixed.
   * - R5
     - With Rdeg between the sources, k is lower than planned.
     - medium
     - Corrected formula; Rdeg 68 kOhm for k = 8.1; S0 sets the nominal gain.
     - Rows ``function_tt`` and ``trim_step``. Fixed.
   * - R6
     - A model fitted from the runs it is compared with is blind to faults between blocks.
     - high
     - Model parameters from four block runs, each block loaded by its next stage (front end into the ring
       mirrors, DAC into the ring mirrors, one ring through its mirror); the transistor reference is a fifth,
       separate run of the whole analog top from ring periods.
     - Row ``model_gain`` (bench ``model``): +0.006 / -0.023 / +0.038 % at tt / slow / fast, extracted core.
       The planted fault ``rings_crossed_at_top`` (ICP and ICN crossed into the rings in the analog top, which
       no block run contains) reads -200 % and fails the row. Fixed.
   * - R7
     - An offset referred through G0 instead of the corner's own gain reads low.
     - medium
     - The trim bench measures +-600 nA at the corner in the same run and refers through that gain.
     - Rows ``offset``, ``trim_cover``, ``trim_step``; known-answer test of the referral. Fixed.
   * - R8
     - Two inverting stages and no written sign: +600 nA could read -600.
     - high
     - Signs fixed in the netlists; the benches check the sign before they print.
     - Row ``function_tt`` (positive gain only if CODE rises with Iin); trim search. Fixed.
   * - R9
     - No run crosses the 14-bit counter wrap.
     - high
     - Counters reset to 16384 - 1500; each ring's difference taken mod 2^14 before combining.
     - Every channel run crosses the wrap, and so does every case of the logic bench (row ``logic_bench``),
       which checks each counter's wrap inside a checked sample; the planted fault
       ``sum_combined_before_wrap`` (the differences combined before the mod 2^14) fails it. Fixed.
   * - R10
     - The start-up row never sees a 3-sigma OTA offset charging the 100 nF double layer.
     - medium
     - Start-up cases with Cdl started at +3 mV and -3 mV.
     - Row ``startup``. Fixed.
   * - R11
     - A dead channel (no IREF, a stopped ring, the stuck state) reads CODE = 0 with VALID high, and the
       trim rows pass on it.
     - high
     - VALID needs SUM within +-50 % and each ring at least SUM_NOM/8; the trim bench and the production
       procedure exit non-zero outside their windows.
     - Logic bench cases of a stopped ring and a missing reference (row ``logic_bench``); pytest cases of the
       production procedure with a stopped ring and a missing IREF, also against the model and the logic in
       Icarus. Fixed.
   * - R12
     - The channel transients do not fit the CI budget.
     - low
     - Channel at +-600 nA only, one discarded and one measured sample a level.
     - CI prints its wall and CPU time; see R16.
   * - S1
     - The two rings can lock together near zero input through the shared supply, reading every input
       within +-1 nA as zero.
     - high
     - Each ring on its own RC-filtered supply and its own mirror.
     - Row ``ring_lock`` (>= 0.9) at +-0.5, +-1 and +-2 nA through a 10 Ohm supply: 0.994 / 0.998 / 0.994
       at tt / slow / fast with a 5 ns step, which removes a pull between the rings that the solver made at
       10 ns (design notes). Fixed.
   * - R13
     - Every bench started the rings with an .ic kick, so no run showed the channel starting by itself: a
       ring left at its symmetric DC point would read as a dead channel.
     - high
     - The channel's -600 nA level is a power-up: VDDA, IREF, the trim inputs and the sensor current ramp
       from 0 in 10 us, with no .ic anywhere, RST_N released at 15 us and CLK edges from 20 us.
     - ``channel`` prints powerup_rings_us (both rings running), powerup_valid_us (VALID first high) and
       powerup_code_us (the first VALID code within one count of the settled one) at the three corners,
       extracted core: both rings running by 20.8 / 22.3 / 18.5 us at tt / slow / fast; VALID first high at 2040 us, its first valid code being the measured sample from 1.02 to 2.02 ms (CI run of d8dfb44; VALID now waits for the 5th CLK edge after reset, design notes). Fixed.
   * - R14
     - A flat extraction has no OTA output pin, so the stability probes could not stay there.
     - high
     - VCMFB and VLG are ports of the core, joined in frontend; the common-mode loop breaks between them and
       the differential loop between the core's outputs and the feedback network (its own leaf block).
     - On the schematic the differential margins are unchanged and the common-mode margins read 1.4 to
       1.6 deg lower than at the OTA pins (66.2 / 70.0 / 62.0 against 67.6 / 71.4 / 63.6 deg), outside the
       1 deg asked for; the new, lower reading is the one the rows use (design notes). ``core_loop``
       (signoff/core.toml) and ``stability`` on the extraction: pm_cm 61.6 / 66.0 / 56.6 deg and pm_dm 90.6 / 86.8 / 98.3 deg at tt / slow / fast (CI run). Fixed, with the 1 deg criterion
       missed as stated.
   * - R15
     - The channel's 1 ms counts and the static ring-period transfer seemed to differ by 2 % at tt.
     - medium
     - The gap compared a mismatch sample's static gain (trim bench, 0.984 to 1.051 count/nA over 10
       samples at tt) with the nominal channel. Nominal against nominal the two agree.
     - ``inl`` (ring periods at +-600 nA) against ``channel`` (ring frequencies and codes over 1 ms), same
       corner and netlist: ring frequencies 7.058e-4 / 7.755e-4 / 6.480e-4 a nA against the static 7.055e-4 / 7.755e-4 / 6.482e-4 at tt / slow / fast (within 0.04 %), codes within 0.23 % (a 1 ms sample resolves CODE to about a count and a half at full scale) (CI run, extracted core). The model's reference is that static transfer: 0.99902 / 1.09806 / 0.91781 count/nA, within 0.25 % of the channel's counted gain of 1.00125 / 1.09964 / 0.91870 (CI run of d8dfb44, design notes, section Model and its bench). Explained.
   * - R16
     - CI took 31 to 35 minutes of wall time and about 128 CPU-minutes before extraction, the model and the
       flow.
     - medium
     - Channel as two ngspice runs side by side (tolerances, a 20 us discarded sample where the level starts
       settled, the extraction's fingers merged), with the logic's edges replayed in Icarus instead of
       d_cosim, which halved each run; lock bench at reltol 3e-4; the flow on one core; .ci/run prints wall
       and CPU time.
     - CI run of d8dfb44 on a fresh clone with the model, logic and flow benches and four planted faults:
       23 minutes of wall time on 8 cores and 103 CPU-minutes, inside the 30 and 120 of the architecture
       (design notes, section CI time of the channel bench). Fixed.
   * - R17
     - levels read core devices by name and noise summed the core's per-device vectors: both stop on the
       extraction, and the VCM fault would end in a crash.
     - high
     - Margins from node voltages, Vds,sat from replicas outside the core; both net-name forms probed; noise
       groups from the blocks that stay schematic.
     - ``levels`` and ``noise`` on the extracted core at the three corners, the VCM-replica fault caught by
       ``levels`` (CI run); noise also on the schematic. Fixed.
   * - R18
     - The Miller fault patched the schematic only, so it no longer reached the extracted runs; the layout
       fault needed a build step.
     - high
     - The Miller patch shrinks the plates in layout/core.py too, with ``build = "make extract"``; the layout
       fault (two gate connections of the input pair crossed) rebuilds the GDS.
     - The faults checks of signoff/rovcco.toml (pm_cm) and signoff/core.toml (lvs). Fixed.
   * - R19
     - The plan's model equations dropped the DAC's common current and misplaced the signal term.
     - high
     - The model is written in the circuit's own currents: ICP = IT + 31.5 Iu + (k(Iin) Iin + Ioff/2 +
       (code - 31.5) Iu), ICN with the bracket negated, F tabulated against the mirror's input current.
     - Known-answer test of ICP + ICN = 2 IT + 63 Iu in Icarus (tests/test_model.py); row ``model_gain`` at
       the three corners (see R6). Fixed.
   * - R20
     - The trim bench stopped when its bit weights missed the full-range change by 0.2 steps, which a good
       sample with another seed did.
     - medium
     - The major carries (15/16, 31/32, 47/48) are measured directly; the superposition check only warns.
     - The trim rows at 30 samples a corner with seed 2 (doc/mismatch.md): no sample fails a row; largest step 2.88 nA; the superposition check warned on 4 / 0 / 3 samples at tt / slow / fast and stopped none. Fixed.
   * - RN
     - The ring's own inverters add threshold flicker that no bench simulated (the noise row's output is
       taken after the ring mirrors), estimated at about 7 pA by hand.
     - medium
     - The model bench sizes it from .noise of one ring PMOS and NMOS at the ring's current and the ring's
       sensitivity to a gate shift of each, at every corner, and adds it to the model as frequency noise.
     - Bench ``model``: ring_noise_pa 6.7 / 5.1 / 8.9 pA and, with the front end, in_total_pa 16.2 / 14.3 /
       18.6 pA at tt / slow / fast against the 30 pA of the noise row; sndr_db 63.0 / 59.8 / 58.5 dB
       with both noises in. Fixed.
   * - R21
     - pm_cm stood 1.5 deg above its row at fast; the VCMFB pole (diode against 1.3 pF of load gates) and the
       sense network cost 32 deg, and the VCMFB-VLG join carried no wire estimate.
     - high
     - Loads w=9 l=6 and diode w=3 l=6 (gate area 96 to 54 um2, ratio 1:3 kept), sense bypass 15 x 15 um, a
       labelled 50 fF estimate on the join; attempts in the design notes.
     - Row ``pm_cm`` and core.toml's ``core_pm_cm``: 69.6 / 73.5 / 65.1 deg at tt / slow / fast (stability runs
       on the extraction); every crossing at least 63.2 deg (doc/crossings.md); a closed-loop CM step in the
       stability bench, 5.1 % overshoot and 2.68 us at ff, 1.62 V, 85 C. Fixed.
   * - R22
     - The levels row stood 5.9 mV above its limit at slow and 3.8 mV at ss, low R; most of VCM was current
       times poly.
     - high
     - VCM centred between replicas of the window's ends (R40); the swing is the only poly drop in each floor
       line; CMFB degeneration 75 to 35 kOhm opens the top chain.
     - Row ``levels``: 269.9 / 149.1 / 228.3 mV at tt / slow / fast; 131.8 mV at the narrowest crossing; 10
       mismatch samples at slow and the two narrowest crossings, least 124.9 mV, VCM sigma 3.2 mV
       (doc/mismatch.md). Fixed.
   * - R23
     - The CMFB sense resistors extract as res_high_po_0p35, 14 % above the generic model the schematic used.
     - medium
     - The schematic uses res_high_po_0p35 with the drawn length (l=3146, 3.5 MOhm); the layout script's
       comment corrected.
     - core_loop on the schematic and the extraction: 73.2 / 76.7 / 69.4 against 69.6 / 73.5 / 65.1 deg; the
       model change alone moved pm_cm by about 0.1 deg (design notes). Fixed.
   * - R24
     - Magic counts each MIM's top plate over its bottom plate as wiring, about 4 % on each Miller and sense
       capacitor.
     - low
     - Sign-off keeps Magic's netlist; a side run with the four overlaps removed.
     - core_loop at fast on a copy of the extraction: 65.1 deg with them, 64.0 without (design notes).
       Recorded.
   * - R25
     - No substrate ties near the high-impedance wells of the drawn core.
     - medium
     - VSS p+ guard rings around the input pair and the V-I quad, a tap strip along the top wells, a VDDA
       n-well guard on the ring side.
     - ``signoff run signoff/core.toml``: DRC in both decks, LVS, extraction, core_loop. Fixed.
   * - R26
     - The production trim never rejected a part (pinned code, or a residual over half a step).
     - high
     - A pass or fail decision: exit 4 for a search pinned at code 0 or 63 with the average beyond zero, exit 5
       for a residual over half the local LSB step plus twice the averaging error.
     - Known-answer tests of both rejections, of a good part and of the averaging error in both orders
       (tests/test_trim_production.py); the test that accepted a pinned part is now a rejection case. Fixed.
   * - R27
     - A lost or misspelt ring clock left the counters unclocked and the flow still read a large positive
       slack.
     - high
     - The STA script prints check_setup -verbose between markers; the flow's figures refuse a log without it
       or with any warning in it.
     - tests/test_flow_figures.py with a real log of RINGP's clock lost (29 unclocked pins, 42 unconstrained
       endpoints), which must fail; the real flow reads an empty report. Fixed.
   * - R28
     - The published figures quoted a run before the last circuit change.
     - medium
     - The README's and the datasheet's tables are written by tools/results_tables.py from one CI run's
       committed record (doc/record); model/params_tt.txt regenerated.
     - tests/test_results_tables.py: known answers, garbled and missing records, and the README and datasheet
       tables equal to what the generator writes from doc/record. Fixed.
   * - R29
     - The INL measurement resolved about 0.1 % of full scale.
     - medium
     - Ring periods over every whole period of a 30 us window at a 5 ns step.
     - Two inl runs at tt with windows 31.7 us apart: 0.05158 and 0.05008 %, within 0.0015 % of full scale at
       every point (design notes). Fixed.
   * - R30
     - Decks held the mirror outputs at 1.0 V, not at the rings' virtual ground.
     - medium
     - The levels and noise decks take the rings' VG from a ring-pair transient in the deck; the mirror
       outputs' margins count in levels.
     - Rows ``levels`` and ``noise`` at the three corners (noise 14.64 pA at tt both ways). Fixed.
   * - R31
     - The levels deck had no trim DAC.
     - medium
     - The DAC in the deck at codes 0 and 63.
     - Row ``levels``. Fixed.
   * - R32
     - The start-up overload lasts 2 ms; a longer one leaves more charge on Cdl.
     - medium
     - A 20 ms overload of +-1.2 uA recorded as a recovery time outside CI (``make overload``); the start-up
       row keeps its cases.
     - Recovery 260 to 555 us at the locked corners and most crossings, 2264 us at sf, -40 C, 1.62 V (design
       notes, section Long overload). Recorded, over 1000 us at that crossing.
   * - R33
     - tia_network.spice put 1/(2 pi Rf Cf) at 9.6 kHz; it is 9.6 MHz.
     - low
     - Comment corrected.
     - Reading. Fixed.
   * - R34
     - The core used 28 % of its 61,461 um2 for devices; nulling resistors 300 um from the Miller network.
     - low
     - Nulling resistors between the Miller capacitors; nets with separate spans share tracks (19 for 34 nets).
     - The redrawn core: 44,182 um2, DRC, LVS, extraction, core_loop. Fixed.
   * - R40
     - VCM followed only the bottom chain and left the window on one side at skewed corners (levels 44, 64, 75
       mV).
     - high
     - VCM centred between a ceiling replica of the CMFB tail line and the larger of the V-I drain and output
       NMOS floor replicas, both buffered, as the midpoint of two matched resistors.
     - Levels at every corner of crossings/range.toml and the four older crossings: at least 131.8 mV
       (doc/crossings.md). Fixed.
   * - R41
     - Start-up read 1081 us at sf, -40 C, 1.62 V; pm_cm 55.7 deg at sf, 85 C, 1.98 V.
     - high
     - The VCM centring lifts VCM there (the clipped output held the double layer's discharge); R21's change.
     - Startup at every crossing: 553 to 745 us, 691 us at sf, -40 C, 1.62 V; pm_cm at sf, 85 C, 1.98 V 63.9
       deg (doc/crossings.md). Fixed.
   * - R42
     - The window was 224 mV at sf, -40 C, 1.62 V, too narrow for 115 mV on each side.
     - high
     - CMFB degeneration 75 to 35 kOhm, paid for in pm_cm by R21.
     - Window at least 264 mV at every crossing (fs, 85 C, 1.62 V), against 2 x (115 + 3 x 3.2) = 249 mV.
       Fixed.
   * - R43
     - A ceiling copied from the V-I tail line would sit 91 to 192 mV above the CMFB tail line, which binds.
     - high
     - The ceiling replicates the CMFB tail line.
     - Levels at slow and the crossings: the CMFB tail sets the least margin at slow and at most crossings.
       Fixed.
   * - R44
     - With the floor a maximum, a slip in the V-I replica hides at the locked corners.
     - high
     - The fault narrows the V-I replica's sink and is judged in signoff/vcm_floor.toml at ss, 85 C and fs, -40
       C, 1.62 V, where that line binds.
     - ``signoff run signoff/vcm_floor.toml``: 140.8 mV clean, 56.0 / 79.0 mV with the fault, caught. Fixed.
   * - R45
     - A divider straight between the replicas would load the floor node and cut it off.
     - high
     - Both ends buffered by followers (no loop); their current in the power budget.
     - Row ``power`` 89.1 uW at tt; levels at every crossing; start-up case 1 (supply ramp) rerun at every
       crossing. Fixed.
   * - R46
     - Sensor current flowing before power-up charges Cdl; the front end starts saturated and CODE is wrong
       while VALID can be high.
     - high
     - No circuit change; the datasheet says to start the current after VDDA.
     - No bench covers it. Documented.
