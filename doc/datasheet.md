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
every corner, so it keeps a margin of at least 0.34 mS at c_cal + 2). Trap 2's own code sweep (`make codesweep`
at the four corners, schematic) puts its best code 0 or 1 above the held one in deep mode: 4 against 3 at typ,
5 and 5 at slow_hot, 5 against 4 at slow_cold and 2 and 2 at fast_cold, which costs at most 5.8 dB (slow_cold,
89.3 against 95.1 dB). With two independent qcells, in the 16 mismatch samples of the records at slow_hot and
fast_cold (`make mismatch`), the held code is within one code of trap 2's best in deep mode and every sample keeps
75.8 dB and more. In wide mode trap 2 sits below the image, where its code moves the rejection at 7.3 GHz
by at most 1.5 dB and its threshold rises to 21, 27, 26 and 17, so one search serves both traps in both modes.
On every error path both traps hold code 0 with cal_err high. After lock the logic stops its own clock and the comparator's.

The pin `wide` chooses the mode. Low (deep mode, the default) puts both notches on the trimmed image
frequency. High (wide mode) switches on an offset branch in trap 2's bank and off a small one in trap 1's, which
moves trap 2's tank down by about 440 MHz and trap 1's up by about 10 MHz (the tanks fitted alone at trim 3 in
the model records at typ). Above the
image the stages' roll-off already holds 30 dB, so the offset goes below it, where the deep mode's band ends.
The search always runs with both banks in the deep state: a kit AND gate passes the pin to the banks' mode
lines only once cal_done is high (after lock or an error), and cal_done falls with rst_n. The gate is
combinational, because the logic's clock stops at lock and a line that it registered would not follow a
later change. So one calibration serves both modes, and the pin may change at any time after lock with no
new search; a change during the search takes effect at lock. A change of mode kicks both traps through
their offset switches: in the top bench at typ, which raises the pin after the deep tones with the tones
off, both traps' envelopes fall 40 dB below their peak within 3.60 ns, no code pin moves, and the tones
read 58.1 dB in wide mode (CI's run of 44a24d0, extracted qcell).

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
| clk | in | vdd_lv | 100 MHz calibration clock. In simulation it must run while rst_n is low: the d_cosim view takes the logic's reset at a clock edge |
| rst_n | in | vdd_lv | low until both rails are valid; its rising edge (supply-valid) starts the calibration |
| trim[2:0] | in | vdd_lv | static frequency trim of both traps |
| wide | in | vdd_lv | mode: low for the deep notch, high for the wide band. The banks follow it from cal_done on, through a gate; the search runs in the deep state whatever it holds, so it may change at any time after lock, with no new search |
| cal_done | out | vdd_lv | high once the code is held |
| cal_err | out | vdd_lv | the search could not trust a reading, found no growing code, or the verify kick grew |
| code[4:0] | out | vdd_lv | the held DAC code, for test |

## Performance

Every figure comes from CI's `signoff run signoff/ratnotch.toml` on a clean clone of 44a24d0 (both qcells from
their extracted layout, every other block from its schematic), unless its source says otherwise. That run met every row and ended in SIGNOFF OPEN, because one planted fault
that the two traps now absorb stays as a listed miss (design review R47). The
locked rows read the deep mode (wide low); the wide mode's figures are the configuration's own rows.

| Row | Limit | Typical | Worst corner | Source |
|---|---|---|---|---|
| Gain S21 at 5.8 GHz, deep / wide | at least 10 dB | 17.30 / 18.09 dB | 11.87 / 12.98 dB (slow_hot) | rf |
| S11 at 5.8 GHz, deep / wide | at most -10 dB | -22.9 / -22.9 dB | -14.8 / -14.8 dB (fast_cold) | rf |
| Image rejection S21(5.8 GHz) - S21(7.3 GHz), deep | at least 30 dB | 78.4 dB | 78.4 dB (typ) | rf |
| Image rejection at 7.3 GHz, wide | at least 30 dB | 59.0 dB | 59.0 dB (typ) | rf |
| Image rejection, 8 mismatch samples at typ, deep / wide | at least 30 dB | 77.1 to 88.8 / 55.2 to 62.0 dB | | rf |
| Image rejection, 8 mismatch samples at slow_hot and at fast_cold, deep / wide (records) | at least 30 dB | | 75.8 / 55.6 dB (fast_cold samples 7 / 1); slow_hot 84.4 / 62.8 dB | rf, `make mismatch` |
| Noise figure at 5.8 GHz, 290 K source, deep / wide | at most 5.0 dB | 2.70 / 2.73 dB | 4.30 / 4.44 dB (slow_hot) | rf .noise |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz, both modes | at least 1 | 1.017 | 1.012 (fast_cold) | rf |
| Least mu from 1 to 20 GHz (printed) | | 1.97 | 1.81 (fast_cold) | rf |
| 30 dB band around 7.3 GHz within 7.3 GHz plus or minus 1 GHz, wide | at least 600 MHz | 1515 MHz | 1474 MHz (fast_cold) | rf |
| Lower edge of that band, wide / deep (printed) | | 6.785 / 7.000 GHz | 6.826 / 7.025 GHz (fast_cold) | rf |
| 40 dB band, wide (printed) | | 1429 MHz | 900 MHz (fast_cold) | rf |
| Trap 1's net conductance at c_cal + 2, 5 to 9 GHz, both modes | at least 0 | 0.531 mS | 0.459 mS (slow_hot) | rf |
| Trap 2's net conductance at its code + 2, both modes | at least 0 | 0.437 mS | 0.339 mS (slow_hot) | rf |
| Both traps' net conductance at the safe code 0 | at least 0 | 0.831 mS | 0.783 mS (slow_cold) | rf |
| Trap 2's ring-down by 40 dB after a kick at d, both modes | at most 100 ns | 3.23 ns | 3.63 ns (slow_hot) | rf |
| c_osc against the small-signal threshold code | within one code | 1 | 1 (typ and typ sample 4; 0 elsewhere) | rf |
| Lock after supply-valid | at most 600 ns | 485.3 ns | 485.5 ns (slow corners) | top |
| Ring-down by 40 dB after a kick at c_cal | at most 100 ns | 2.99 ns | 3.23 ns (slow_hot) | top |
| Transient rejection, -50 dBm tones, self-calibrated, deep | at least 30 dB | 72.7 dB | 66.8 dB (fast_cold) | top |
| Transient rejection, wide mode, at typical, after the pin's change in the same run | at least 30 dB | 58.1 dB (code 3) | | top |
| Both traps' ring-down by 40 dB after the mode pin rises, tones off, at typical | at most 30 ns | 3.60 ns | | top |
| Power of both rails after lock | at most 20 mW at typical | 15.72 mW | 18.18 mW (fast_cold, no limit) | top |
| Edges of the logic's clock after lock | 0 | 0 | 0 | top |
| Bias start-up, 10 ns and 10 us supply ramps | at most 80 ns | 30.4 ns | 44.4 ns (slow_cold) | bias deck |
| Model rejection against the transistors | at most 3 dB at typical | 0.46 dB | 3.82 dB (slow_cold, no limit) | model bench |
| Model's wide 30 dB band against the transistors' | at most 15 % | 0.12 % | 0.14 % (slow_hot) | model bench |
| Model rejection with the threshold moved one code | at least 30 dB | 78.8 dB | 78.8 dB (typ) | model bench |
| Codes with at least 30 dB at the model's trim | at least 4 | 32 | 24 (fast_cold) | model bench |
| Comparator offset towards "decays", 8 samples at every corner | 5 to 40 mV | | 8 to 28 mV | comparator deck |
| IIP3 at 5.8 GHz (stretch) | at least -10 dBm | -22.98 dBm, unmet | | iip3 |

| Corner | Trim | Codes deep (trap 1 / 2) | Codes wide | Rejection deep / wide | Transient rejection | Gain deep / wide | Noise figure deep / wide | vdd_lv after lock | Power after lock |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3 | 3 / 3 | 3 / 3 | 78.4 / 59.0 dB | 72.7 dB | 17.30 / 18.09 dB | 2.70 / 2.73 dB | 1.12 mA | 15.72 mW |
| slow_hot | 1 | 5 / 5 | 5 / 5 | 97.8 / 72.2 dB | 69.6 dB | 11.87 / 12.98 dB | 4.30 / 4.44 dB | 1.08 mA | 13.26 mW |
| slow_cold | 1 | 4 / 4 | 4 / 4 | 112.5 / 75.1 dB | 72.8 dB | 12.69 / 13.77 dB | 3.26 / 3.35 dB | 0.83 mA | 10.28 mW |
| fast_cold | 6 | 2 / 2 | 2 / 2 | 81.0 / 59.4 dB | 66.8 dB | 22.23 / 22.69 dB | 1.84 / 1.85 dB | 1.13 mA | 18.18 mW |

The codes and S-parameter figures come from rf, and the transient figures and power from top, which calibrates
on its own and locked the same codes. The search runs in the deep state whatever the pin holds, so both modes
hold the same codes by design. The wide mode's 30 dB band starts 200 to 230 MHz lower than the deep mode's, at a cost of 19 to 37 dB
at 7.3 GHz, and keeps 59 dB and more there (design review R50). Above the notches the stages' loads roll the
gain off, so the band runs past the 8.3 GHz end of its window at every corner in both modes. The noise
figure comes from .noise with the codes held and is referred to a 290 K source: F = 1 + (F_T - 1) T / 290,
where F_T is the factor against a source at the corner's temperature T. ngspice has no periodic noise
analysis, so the noise of the clocked comparator and logic is left out; after lock both of their clocks stop.

![S21 in both modes](plots/s21_modes.png)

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
With one trap detuned at a time at fast_cold (5 fF added across it or taken off its CN, or its coil 3 % larger
or smaller), the tester's trim rule and a calibration in each mode leave 73.0 to 81.4 dB in deep mode and 48.6
to 64.1 dB in wide mode, with code 2 in both modes in every case (`make centring`, schematic). The worst case in
both modes is trap 2's coil 3 % small, where the rule takes the bank's last trim, 7. The other corners were not
run: each case calibrates once per mode.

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
the extracted qcell under sign-off. The LNA, the second stage and the buffer enter as two-ports with their
noise parameters (Fmin, Rn and the optimum source admittance, fitted from .noise at six source impedances), and
the detector and kick as the loads they put on a and b. Each trap enters as elements fitted to its block decks
(model/trap.py), its tank measured through the core's own trim and mode drivers with their line loads, for each
trim and mode:

- the tank, between a and b or between c and d: Y = 1 / (R + j w L) + j w C + G0 + G2 (f / 7.3 GHz)^2, where R
  is the coil's series loss and G0 and G2 the rest of its loss, with a shunt to ground at either end;
- the pair at each of the 32 codes: a conductance G and a capacitance C at 7.3 GHz, with a shunt to ground at
  either end, the same data for both traps since they are the same drawn cell.

The tank instances and their parameters are read from the top level itself, and the logic's offsets from
cal_sar.sv. The model runs the logic's search and back-off on trap 1's net conductance, gives trap 2 the locked
code with the mode's offset, applies the tester's trim rule, and predicts the rejection, the noise figure, both
traps' threshold codes and notches, the bands in both modes, and the rejection left when the threshold moves by
one code of mismatch either way. The model bench then simulates the transistors at the model's trim and codes,
including both traps' code sweeps and the wide-mode band.

Figures of the model bench in CI's `signoff run` of 63744f5 (extracted qcell); the transistor figures are the
whole core at the model's trim and codes.

| Corner | Trim | Codes deep / wide | Rejection, model / transistors (error) | Trap 1 threshold, model / transistors | Trap 2 threshold, model / transistors | Noise figure, model / transistors | Wide band's lower edge error | Worst with the threshold moved one code | Codes with 30 dB |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3 | 3 / 3 | 78.80 / 78.35 dB (0.46 dB) | 18.86 / 18.96 | 17.69 / 17.77 | 2.698 / 2.702 dB | 1.75 MHz | 78.8 dB | 32 |
| slow_hot | 1 | 4 / 4 | 91.80 / 92.63 dB (0.83 dB) | 22.99 / 23.10 | 21.56 / 21.65 | 4.304 / 4.306 dB | 2.23 MHz | 91.8 dB | 32 |
| slow_cold | 1 | 4 / 4 | 108.7 / 112.5 dB (3.82 dB) | 22.08 / 22.20 | 20.73 / 20.83 | 3.252 / 3.255 dB | 2.18 MHz | 95.7 dB | 32 |
| fast_cold | 6 | 2 / 2 | 81.58 / 81.00 dB (0.58 dB) | 15.46 / 15.54 | 14.33 / 14.40 | 1.828 / 1.838 dB | 1.43 MHz | 81.6 dB | 24 |

The rejection error, the gated figure of the specification's model agreement row (at most 3 dB at typical), is
0.46 dB at typical and 0.58 to 3.82 dB at the other corners; the largest comes where the notch is deepest
(near 110 dB, slow_cold), where S21 at 7.3 GHz is smallest and moves most with any small difference. At
slow_hot the model's search locks one code below rf's. Both traps' thresholds agree with the transistors' code
sweeps within 0.12 code. Trap 2's threshold lies 1.1 to 1.4 codes below trap 1's in deep mode, so trap 2 at
trap 1's locked code keeps a positive margin two codes above it. The notches that the model prints (each
trap's net admittance crossing zero with everything around it, near 6.5 GHz) differ from the S21 minimum near 7.3 GHz, which the two traps and the stages between
them set together. The model's records at every corner (`make model-records`, doc/runs/model_*.txt,
schematic) give the trap by trim, code and mode and the search's residual over the code range.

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

In the top level the logic runs in ngspice through d_cosim, on the Verilator build of cal_sar.sv. The deck
supplies the model card, and every bench here gives it `delay=10p`, so the read bridge's 20 ps delay and the
write bridge's 60 ps edges stand for the flip-flops' clock-to-output time. With d_cosim's default delay of
1 ns the hold switch opens (track falls) late enough after the comparator's clock that the held sample keeps
the comparator's kickback, so at fast_cold the search reads a quiet trap as growing and ends with cal_err high.

The stock OpenROAD flow places and routes cal_sar on the kit's standard cells (flow/), with the slow
(1.08 V) and fast (1.32 V) Liberty for repair, a 100 MHz clock, 25 % of the period for each port, and a 5 %
derate on cells and nets when each corner is timed alone with its own RC rules.

| Figure | Slow corner (1.08 V) | Fast corner (1.32 V) | Specification |
|---|---|---|---|
| Worst setup slack | 4.114 ns | 6.105 ns | at least 0 |
| Worst hold slack | 0.4024 ns | 0.1334 ns | at least 0 |
| Routing, antenna, slew, capacitance and fanout violations, unannotated drivers | 0 (both) | | 0 |

The block has 381 cells on a 96 by 94.5 um core (9,072 um2), in the flow bench of CI's run of 850c4b2. The
flow and its timing take about 2 minutes of one core. With both offsets at 0 the wide pin reads no cell, so the
timing script counts that port as unloaded (6 unloaded drivers in all).

## Curves

![S-parameters](plots/sparameters_typ.png)

![noise figure](plots/noise_typ.png)

![qcell layout](plots/qcell_layout.png)

The S-parameter, noise, calibration and both modes' S21 plots are drawn by `make plots` (doc/plots/make_plots.py,
given the rf runs at the four corners and the typical top run of CI's sign-off of 63744f5), the rejection plot
from the code sweep record at typ (`make codesweep`, both traps at the same code), and the layout picture by
doc/plots/layout_png.py.

## What was not run

The rf bench runs mismatch at typical in CI, in both modes, and the mismatch records at slow_hot and fast_cold
(`make mismatch`, extracted qcell) were run on this design outside CI; slow_cold has no mismatch record on it. The
centring record was run at fast_cold only. The crossings, the load kick, the -44 dBm rejection, the DAC's headroom, the steady tones
during calibration, the comparator offsets and the trim rule's comparison with the earlier rule were not run on
the two-trap design; their records in doc/runs/ are of the one-trap design. The model bench compares both
traps' thresholds with the transistors' code sweeps at every corner in CI. A steady input during calibration is
limited as before (README, Ports), from records of an earlier design. Layout of any block but qcell is not part
of this release. The open items are listed in the project's pending list.
