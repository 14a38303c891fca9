# ratnotch datasheet

ratnotch is a 5.8 GHz low-noise amplifier with two on-chip notches at the 7.3 GHz image, for the receive path of
a heterodyne 5 GHz WLAN radio on IHP SG13G2. An inductively degenerated npn13G2 cascode drives node a. A
parallel LC trap (trap 1) sits in series between a and b, so at 7.3 GHz the path from a to b is blocked while
5.8 GHz passes below the trap's resonance. A second stage, an emitter follower into a common-base stage with the
LNA's load at its collector, drives c, and a second trap (trap 2) sits between c and d. The second stage loads b
as the output buffer did in the one-trap design, and c is loaded as a is, so one back-off ratio serves both
traps. Because a stage lies between them, the two notches add in dB. Two parallel traps in series in one branch
would instead cancel each other's reactance between their resonances. An emitter follower with series
resistance drives rfout from d into 50 ohm.

Each trap's coil has a Q of 10, which alone would give a shallow notch. A cross-coupled npn13G2 pair across each
trap supplies a negative conductance of about Itail/(4 VT), and a 5-bit current-steering DAC with a pedestal of
6 always-on units of about 9 uA at typical sets its tail current. Both pairs are the same drawn cell (qcell),
each instance with its own mismatch. A 3-bit binary cap_cmim bank in each trap, driven from the one trim[2:0]
pin through its own drivers, centres the traps on 7.3 GHz once per part.

At start-up the calibration logic (cal_sar) looks for the lowest code at which trap 1 oscillates. For each
trial it quenches the trap at code 0, applies the trial code while a small current sink holds b, releases the
sink and lets the trap ring, and a detector with a clocked comparator decides whether the ring grew. A
successive-approximation search over five trials finds c_osc, the lowest growing code, and the logic backs
off to c_cal = round((c_osc + 6) 0.359) - 6, about 64 % less current than the oscillation needs, which lands
at or next to the deepest notch. A last kick at c_cal must decay, and the code is then held. Trap 2's DAC holds
code 0 during the search and takes c_cal on the lock edge (its threshold lies 1 to 2 codes below trap 1's at
every corner, so it keeps a margin of at least 0.43 mS at c_cal + 2). On every error path both traps hold
code 0 with cal_err high. After lock the logic stops its own clock and the comparator's.

The static pin `wide` chooses the mode. Low (deep mode, the default) puts both notches on the trimmed image
frequency. High (wide mode) switches on an offset branch in trap 1's bank and off one in trap 2's, which moves
the notches to about 170 MHz either side of it. The part calibrates in the mode that the pin holds at power-up.

The Q-enhancement cell with its DAC (qcell) is drawn in Magic and extracted; every other block is a
transistor-level schematic on the kit's devices. Coils are lumped models outside the core.

## Operating conditions

| Quantity | Range |
|---|---|
| vdd (LNA, trap, pair, buffer, bias) | 1.35 to 1.65 V |
| vdd_lv (DAC, detector, comparator, kick, logic) | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Calibration clock | 100 MHz |
| Source and load | 50 ohm |
| Input during calibration | at most -56 dBm until cal_done (README, Ports) |

The corners used for every figure below are typ (tt, 1.5 V and 1.2 V, 27 C), slow_hot and slow_cold (ss
devices, wcs resistors, capacitors and HBTs, 1.35 V and 1.08 V, 85 C and -20 C) and fast_cold (ff devices, bcs
passives, 1.65 V and 1.32 V, -20 C).

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| rfin | in | RF | 50 ohm input, DC-blocked on chip |
| rfout | out | RF | 50 ohm output of the buffer, DC-blocked |
| vdd | supply | 1.35 to 1.65 V | LNA, both traps and pairs, stage 2, buffer, bias |
| vdd_lv | supply | 1.08 to 1.32 V | DAC, detector, comparator, kick, logic |
| vss | ground | | |
| clk | in | vdd_lv | 100 MHz calibration clock |
| rst_n | in | vdd_lv | low until both rails are valid; its rising edge (supply-valid) starts the calibration |
| trim[2:0] | in | vdd_lv | static frequency trim of both traps |
| wide | in | vdd_lv | static mode: low for the deep notch, high for the wide band. The banks follow it at once, and the calibration runs in the mode it holds, so it should change only with rst_n low |
| cal_done | out | vdd_lv | high once the code is held |
| cal_err | out | vdd_lv | the search could not trust a reading, found no growing code, or the verify kick grew |
| code[4:0] | out | vdd_lv | the held DAC code, for test |

## Performance

Every figure comes from CI's `signoff run signoff/ratnotch.toml` on a clean clone of 7dbcbf6, which ended in
SIGNOFF PASS (qcell from its extracted layout, every other block from its schematic), unless its source says
otherwise.

| Row | Specification | Typical | Worst corner | Source |
|---|---|---|---|---|
| Gain S21 at 5.8 GHz | at least 10 dB | 17.2 dB | 14.4 dB (slow_hot) | rf, extracted qcell |
| S11 at 5.8 GHz | at most -10 dB | -22.9 dB | -14.8 dB (fast_cold) | rf, extracted qcell |
| Image rejection S21(5.8 GHz) - S21(7.3 GHz), trimmed and calibrated | at least 30 dB | 39.8 dB | 39.8 dB (typ) | rf, extracted qcell |
| Image rejection, 8 mismatch samples | at least 30 dB | 38.1 to 50.7 dB | 38.1 dB (typ sample 4) | rf, extracted qcell |
| Noise figure at 5.8 GHz, 290 K source | at most 5.0 dB | 2.41 dB | 3.46 dB (slow_hot) | rf .noise, extracted qcell |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz | at least 1 | 1.017 | 1.012 (fast_cold) | rf, extracted qcell |
| Lock after supply-valid | at most 600 ns | 485.2 ns | 485.3 ns (slow corners) | top, extracted qcell |
| Ring-down by 40 dB after a kick at c_cal | at most 100 ns | 3.02 ns | 3.29 ns (slow_hot) | top, extracted qcell |
| Transient rejection, -50 dBm tones, self-calibrated | at least 30 dB | 46.9 dB | 42.2 dB (slow_hot) | top, extracted qcell |
| Power of both rails after lock | at most 20 mW at typical | 12.0 mW | 13.7 mW (fast_cold, no limit) | top, extracted qcell |
| Bias start-up, 10 ns and 10 us supply ramps | at most 80 ns | 26.0 ns | 38.6 ns (slow_cold) | bias deck, schematic |
| Model rejection against the transistors | at most 3 dB at typical | 0.27 dB | 2.10 dB (slow_cold, no limit) | model bench |
| Logic testbench failures | 0 | 0 of 44 cases | | rtl bench, Icarus |
| Unknown outputs after reset | 0 | 0 | | rtl bench, Icarus |
| Routing and antenna violations | 0 | 0 | | flow bench, OpenROAD |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 4.672 ns | | flow bench, OpenROAD |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.130 ns | | flow bench, OpenROAD |
| IIP3 at 5.8 GHz (stretch) | at least -10 dBm | -12.93 dBm, unmet | | iip3, extracted qcell |
| Comparator offset towards "decays", 8 samples at every corner (own row) | 5 to 40 mV | | 8 to 28 mV | comparator deck, schematic |
| c_osc against the small-signal threshold code (own rows) | within one code | 0 | 1 (slow_hot, typ samples) | rf, extracted qcell |
| Trap's net conductance across a-b at c_cal + 2, 5 to 9 GHz (own row) | at least 0 | 0.506 mS | 0.419 mS (slow_hot) | rf, extracted qcell |
| Model rejection with the threshold moved one code (own row) | at least 30 dB | 40.1 dB | 40.1 dB (typ) | model bench |
| Codes with at least 30 dB at the model's trim (own row) | at least 4 | 7 | 5 (fast_cold) | model bench |
| Searches after a reset that lock elsewhere (own row) | 0 | 0 | | rtl bench, Icarus |
| DAC step 15 to 16 against the mean step (own row, qcell) | 0.8 to 1.2 | 0.997 | 0.997 (fast_cold) | qcell deck, extracted |

| Corner | Trim | Locked code | Notch offset | Transient rejection | Noise figure | Q1 current | vdd_lv after lock | Power after lock |
|---|---|---|---|---|---|---|---|---|
| typ | 3 | 3 | +30 MHz | 46.9 dB | 2.41 dB | 4.03 mA | 0.817 mA | 12.0 mW |
| slow_hot | 1 | 5 | -10 MHz | 42.2 dB | 3.46 dB | 4.18 mA | 0.797 mA | 10.2 mW |
| slow_cold | 1 | 4 | 0 MHz | 45.4 dB | 2.64 dB | 3.03 mA | 0.605 mA | 7.9 mW |
| fast_cold | 6 | 2 | +20 MHz | 46.5 dB | 1.73 dB | 3.73 mA | 0.813 mA | 13.7 mW |

The trims are chosen by the tester's rule (below). The notch offset is the deepest point of S21 against
7.3 GHz at the locked code. The transient rejection (top, two -50 dBm tones after a cold-start calibration)
and the S-parameter rejection (rf, 39.8, 47.8, 60.7 and 40.5 dB) differ by 6 to 15 dB; the difference was not
examined further, and both are above 30 dB at every corner. The noise figure comes from .noise with the code held and is referred to a 290 K
source: F = 1 + (F_T - 1) T / 290, where F_T is the factor against a source at the corner's temperature T.
ngspice has no periodic noise analysis, so the noise of the clocked comparator and logic is left out. After
lock the comparator's clock is gated off by a kit clock gate (sg13g2_lgcp_1) and the detector's last stage
and followers are powered down; the top bench sees no clk_cmp edge and no code change after lock at any
corner, and vdd_lv then carries 0.61 to 0.82 mA (the DAC, the detector's first two stages, which keep the
notch where the search left it, and the standard-cell drivers).

Q1's current comes from the LNA block deck with the bias block as its source (`python3
scripts/run_block.py benches/blocks/lna.sp --corner C`, schematic): it runs 28.0 to 28.9 times its PTAT
reference at the four corners, since the reference takes its own base current through a resistor whose drop
follows the feed's at any beta.

The DAC's reference is set by the PTAT core, whose two npn13G2 each carry the kit's 10 % area sigma. Q1 runs
eight times Q2's current, so that delta-Vbe is VT ln 64 and the area error weighs half as much as with equal
currents. Over 60 mismatch samples of the qcell deck with the bias block (`make headroom`, extracted qcell,
doc/runs/headroom.txt) the sigma of the DAC step is 4.6 % (slow_hot) to 5.3 % (slow_cold). The threshold code
with the reference 3 sigma low is (T + p) / (1 - 3 sigma) - p, where T is the model's threshold code and p
the pedestal in steps: 22.6, 26.9, 26.7 and 18.9 at typ, slow_hot, slow_cold and fast_cold, so at least 4.1
codes stay below code 31.

At the crossings of the ranges (slow and cold, fast and hot at low supplies, each device corner against the
other passive corner) the rf bench meets every row (39.0 to 51.8 dB of rejection, S21 of 14.8 dB and more,
c_osc within one code of the threshold; `make crossings`, schematic). There the detector's gain at 7.3 GHz
falls to 16.9 dB, Q1's current reaches 5.09 mA and the LNA's gain to A is 16.2 dB with bcs passives, short
of the blocks' first-cut aims (20 dB, 3 to 5 mA and 18 dB); the project's pending list gives the attempts.
The kick decays in 3.07 to 3.63 ns with rfout at 50 ohm, shorted and open at every corner (`make loadkick`).
With 5 fF added across the trap, or taken off CN, the trimmed and calibrated rejection stays 32.7 to 36.4 dB
at every corner (`make centring`, schematic).

## Calibration

The trim is chosen as a production tester would read it off a sweep: with both codes held at 0, which cannot
ring, it measures S21(5.8 GHz) - S21(7.3 GHz) in deep mode at all eight trims and keeps the best. The part then
calibrates itself at every power-up with that trim held, in either mode. On the one-trap design this rule
picked the same trim as the earlier one (calibrate at the middle trim, hold that code, sweep, calibrate
again) at the four corners and in the 16 mismatch samples of slow_hot and fast_cold (`make trimrule`,
doc/runs/trimrule.txt, extracted qcell).

| Phase | Cycles | What happens |
|---|---|---|
| Reset release | 2 | rst_n is synchronised to clk |
| Wait | 10 | bias, LNA and DAC settle; the comparator must read "decays" in the last cycle |
| Trial, five times | 6 each | quench at code 0 (the comparator must read "decays"), kick on, trial code applied with the kick still on (arm), release, two cycles of growth, decision |
| Back-off | 0 | c_cal from c_osc in the cycle that starts the verify kick |
| Verify | 7 | a trial at c_cal and one more reading; it must read "decays", else both traps take code 0 and cal_err rises |
| Locked | | cal_done high, code held on trap 1 and taken by trap 2, the logic's and the comparator's clocks stopped |

With a quiet input the lock comes 485 ns after supply-valid at every corner. One busy reading of a quench
drops the verdict of the trial before it and repeats that trial (eight cycles more, 565 ns), and a busy wait
repeats the wait (ten cycles more, 585 ns). A second busy reading ends the search with cal_err and code 0 on both traps, as does a search in which no code grows. These cases
are checked by the logic's testbench (below), and the lock time of the whole circuit by the top bench.

The arm cycle matters because the DAC's tail current lags its code by about 2 ns. When the code was applied at
the release itself, the kick's ring died before the trap could grow, and the search found c_osc up to four
codes above the small-signal threshold at slow_cold.

![calibration and tones](plots/top_typ.png)

## The model

The Python model (model/) rebuilds the whole small-signal path from block decks run at the same corner, with
the extracted qcell under sign-off. The LNA and the buffer enter as two-ports with their noise parameters
(Fmin, Rn and the optimum source admittance, fitted from .noise at six source impedances), and the detector
and kick as the loads they put on a and b. The trap enters as elements fitted to its block decks
(model/trap.py):

- the tank at each trim, between a and b: Y = 1 / (R + j w L) + j w C + G0 + G2 (f / 7.3 GHz)^2, where R is the
  coil's series loss and G0 and G2 the rest of its loss, with a shunt to ground at either end;
- the pair at each of the 32 codes: a conductance G and a capacitance C between a and b at 7.3 GHz, with a
  shunt to ground at either end.

The model runs the logic's search and back-off on the trap's net conductance, applies the tester's trim rule,
and predicts the rejection, the noise figure and the rejection left when the threshold moves by one code of
mismatch either way. The model bench then simulates the transistors at the model's trim and code, and prints
beside them the rejection of the same network with each block's measured admittance matrix stamped in whole
(the reference figure ir_network_db), which shows what the element fit leaves out.

Figures of the model bench in CI's `signoff run` of 7dbcbf6 (extracted qcell); the transistor columns are the
whole core simulated at the model's trim and code.

| Corner | Trim | c_cal | Deepest code | Threshold code | Rejection, model / transistors (error) | Measured-matrix reference | Noise figure, model / transistors | Rejection at c_cal - 1 / + 1 | Worst with the threshold moved one code | Codes with 30 dB |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3 | 3 | 3 | 18.39 | 40.11 / 39.84 dB (0.27 dB) | 39.83 dB | 2.403 / 2.406 dB | 38.46 / 37.80 dB | 40.11 dB | 7 |
| slow_hot | 1 | 4 | 4 | 22.29 | 47.71 / 48.19 dB (0.47 dB) | 48.19 dB | 3.462 / 3.462 dB | 41.30 / 47.56 dB | 47.56 dB | 11 |
| slow_cold | 1 | 4 | 4 | 21.43 | 58.59 / 60.69 dB (2.10 dB) | 60.69 dB | 2.642 / 2.643 dB | 44.31 / 45.97 dB | 58.59 dB | 11 |
| fast_cold | 6 | 2 | 1 | 15.12 | 40.74 / 40.45 dB (0.28 dB) | 40.45 dB | 1.717 / 1.726 dB | 43.33 / 34.41 dB | 40.74 dB | 5 |

The rejection error, the gated figure of the specification's model agreement row (at most 3 dB at typical), is
0.27 dB at typical and 0.28 to 2.10 dB at the other corners. The largest error, at slow_cold, comes where the
notch is deepest (near 60 dB), so a small error in the trap's residual loss moves the figure by dB. The
measured-matrix reference agrees with the transistors to 0.01 dB, so the error is the element fit's. The pair
runs at the kit's default self-heating in the schematic and the extracted netlist alike (design review R37).
The threshold code is the continuous code where the trap's net conductance crosses zero. The search itself is
not simulated here: the model takes c_osc as the first code above the threshold, while the transistors' search
lands 0 or 1 code higher (the rf rows above). The model's records in `doc/runs/model_*.txt` (`make
model-records`, schematic) show that a threshold anywhere from code 0 to 30 (0 to 22 at fast_cold) still
leaves at least 30 dB after the search and back-off.

![rejection against code and trim](plots/rejection_typ.png)

## The logic

cal_sar.sv is checked by a self-checking testbench in Icarus around a behavioural model of the trap, detector
and comparator (rtl/tb/). The bench clocks the design through a behavioural model of the kit's clock gate, as the
top level does. Its 48 cases check the design's pedestal, back-off ratio and safe code against the bench's own
constants (6, 92/256 and 0), and cover a threshold at every code from 0 to 31 in both modes, the comparator
stuck high and stuck low, bursts over one and two quench readings and over a trial's decision, a busy wait once
and twice, no growing code, a verify kick that grows (at codes 0, 2 and the top), and a reset after lock in
either clock phase, which must restart the clock and relock at the same code as fast. Every case also checks
that trap 2's code is 0 until the end, that no clock edge reaches the design after lock, and that every output
holds through 200 idle cycles. Two more instances with offsets of -3 and +27 show trap 2's code saturating at
both ends and taking the offset of its own mode. Thirteen slips planted in copies of the design
(tests/faults/cal_sar_*.patch) are each caught by the bench or the reset test (tests/test_rtl.py), among them
code 31 back on the no-growing-code path, a free-running logic clock and trap 2's code applied before lock. The
reset test checks every register and output for unknown bits from the assertion of rst_n through lock, with
`grows` driven, unknown and floating, in mid-search, in the verify kick and after lock.

| Logic output | Width | Use |
|---|---|---|
| code | 5 | trap 1's DAC: trial codes during the search, c_cal from lock |
| code_b | 5 | trap 2's DAC: 0 until lock, then c_cal plus OFFSET_DEEP or OFFSET_WIDE (both 0), saturating |
| logic_clk_en | 1 | the logic's own clock gate, low from the lock edge; the gate is held open while rst_n is low |
| clk_cmp_en, detector_en | 1 each | the comparator's clock gate and the detector's last stage |
| kick, track, cal_done, cal_err | 1 each | as before |

The stock OpenROAD flow places and routes cal_sar on the kit's standard cells (flow/), with the slow
(1.08 V) and fast (1.32 V) Liberty for repair, a 100 MHz clock, 25 % of the period for each port, and a 5 %
derate on cells and nets when each corner is timed alone with its own RC rules.

| Figure | Slow corner (1.08 V) | Fast corner (1.32 V) | Specification |
|---|---|---|---|
| Worst setup slack | 4.672 ns | 6.325 ns | at least 0 |
| Worst hold slack | 0.3879 ns | 0.1303 ns | at least 0 |
| Routing, antenna, slew, capacitance and fanout violations, unannotated drivers | 0 (both) | | 0 |

The block has 374 cells on a 96 by 94.5 um core (9,072 um2). The flow and its timing take about 2 minutes of
one core (the flow bench in CI).

## Curves

![S-parameters](plots/sparameters_typ.png)

![noise figure](plots/noise_typ.png)

![qcell layout](plots/qcell_layout.png)

The S-parameter, noise and calibration plots are drawn by `make plots` (doc/plots/make_plots.py, given the
typical rf and top runs of CI's sign-off of e4fa8b3, whose figures match 7dbcbf6's run), the rejection plot from the code sweep record at typ
(`make codesweep`), and the layout picture by doc/plots/layout_png.py.

## What was not run

The rf bench runs mismatch at typical in CI, in both modes, and at fast_cold by `make mismatch` on the two-trap
design (doc/runs/mismatch_fast_cold.txt). The mismatch record at slow_hot, the centring record (5 fF on either
trap, each LN 3 % either way), trap 2's own code sweep record, the crossings, the load kick, the -44 dBm
rejection, the DAC's headroom, the steady tones during calibration and the comparator offsets were not run on
the two-trap design; their records in doc/runs/ are of the one-trap design. The model bench compares both
traps' thresholds with the transistors' code sweeps at every corner in CI. A steady input during calibration is
limited as before (README, Ports), from records of an earlier design. Layout of any block but qcell is not part
of this release. The open items are listed in the project's pending list.
