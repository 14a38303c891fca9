# ratnotch datasheet

ratnotch is a 5.8 GHz low-noise amplifier with an on-chip notch at the 7.3 GHz image, for the receive path of
a heterodyne 5 GHz WLAN radio on IHP SG13G2. An inductively degenerated npn13G2 cascode drives node a. A
parallel LC trap sits in series between a and the buffer's input b, so at 7.3 GHz the path from a to b is
blocked while 5.8 GHz passes below the trap's resonance. An emitter follower with series resistance drives
rfout into 50 ohm.

The trap's coil has a Q of 10, which alone would give a shallow notch. A cross-coupled npn13G2 pair across the
trap supplies a negative conductance of about Itail/(4 VT), and a 5-bit current-steering DAC with a pedestal of
6 always-on units of 9.5 uA sets its tail current. The notch is deepest where the pair's conductance just
cancels the trap's loss (codes 1 to 5 over the corners), and the trap oscillates about 15 codes higher. A 3-bit binary cap_cmim bank centres
the trap on 7.3 GHz once per part (trim[2:0]).

At start-up the calibration logic (cal_sar) looks for the lowest code at which the trap oscillates. For each
trial it quenches the trap at code 0, applies the trial code while a small current sink holds b, releases the
sink and lets the trap ring, and a detector with a clocked comparator decides whether the ring grew. A
successive-approximation search over five trials finds c_osc, the lowest growing code, and the logic backs
off to c_cal = round((c_osc + 6) 0.359) - 6, about 64 % less current than the oscillation needs, which lands
at or next to the deepest notch. A last kick at c_cal must decay, and the code is then held.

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
| vdd | supply | 1.35 to 1.65 V | LNA, trap, pair, buffer, bias |
| vdd_lv | supply | 1.08 to 1.32 V | DAC, detector, comparator, kick, logic |
| vss | ground | | |
| clk | in | vdd_lv | 100 MHz calibration clock |
| rst_n | in | vdd_lv | low until both rails are valid; its rising edge (supply-valid) starts the calibration |
| trim[2:0] | in | vdd_lv | static frequency trim |
| cal_done | out | vdd_lv | high once the code is held |
| cal_err | out | vdd_lv | the search could not trust a reading, found no growing code, or the verify kick grew |
| code[4:0] | out | vdd_lv | the held DAC code, for test |

## Performance

Every figure comes from the same CI run of `signoff run signoff/ratnotch.toml` on a clean clone (qcell from its
extracted layout, every other block from its schematic), unless its source says otherwise.

| Row | Specification | Typical | Worst corner | Source |
|---|---|---|---|---|
| Gain S21 at 5.8 GHz | at least 10 dB | 18.0 dB | 13.2 dB (slow_hot) | rf, extracted qcell |
| S11 at 5.8 GHz | at most -10 dB | -37.0 dB | -12.4 dB (slow_hot) | rf, extracted qcell |
| Image rejection S21(5.8 GHz) - S21(7.3 GHz), trimmed and calibrated | at least 30 dB | 42.5 dB | 34.1 dB (fast_cold) | rf, extracted qcell |
| Image rejection, 8 mismatch samples | at least 30 dB | 37.3 to 47.3 dB | 37.3 dB (typ sample 5) | rf, extracted qcell |
| Noise figure at 5.8 GHz | at most 5.0 dB | 2.31 dB | 3.21 dB (slow_hot) | rf .noise, extracted qcell |
| Least Edwards-Sinsky mu, 0.1 to 20 GHz | at least 1 | 1.017 | 1.012 (fast_cold) | rf, extracted qcell |
| Lock after supply-valid | at most 600 ns | 485.2 ns | 485.3 ns (slow corners) | top, extracted qcell |
| Ring-down by 40 dB after a kick at c_cal | at most 100 ns | 3.12 ns | 3.31 ns (slow_cold) | top, extracted qcell |
| Transient rejection, -50 dBm tones, self-calibrated | at least 30 dB | 37.3 dB | 37.3 dB (typ) | top, extracted qcell |
| Power of both rails after lock | at most 20 mW at typical | 12.6 mW | 18.8 mW (fast_cold, no limit) | top, extracted qcell |
| Bias start-up, 10 ns and 10 us supply ramps | at most 80 ns | 15.0 ns | 23.9 ns (slow_cold) | bias deck, schematic |
| Model rejection against the transistors | at most 3 dB at typical | 0.003 dB | 0.005 dB (slow_cold) | model bench |
| Logic testbench failures | 0 | 0 of 43 cases | | rtl bench, Icarus |
| Unknown outputs after reset | 0 | 0 | | rtl bench, Icarus |
| Routing and antenna violations | 0 | 0 | | flow bench, OpenROAD |
| Worst setup slack, slow and fast, 5 % derate | at least 0 | 5.192 ns | | flow bench, OpenROAD |
| Worst hold slack, slow and fast, 5 % derate | at least 0 | 0.137 ns | | flow bench, OpenROAD |
| IIP3 at 5.8 GHz (stretch) | at least -10 dBm | -14.45 dBm, unmet | | iip3, extracted qcell |
| Comparator offset towards "decays", 8 samples at every corner (own row) | 5 to 40 mV | | 8 to 28 mV | comparator deck, schematic |
| c_osc against the small-signal threshold code (own rows) | within one code | 0 | 1 (slow_hot, slow_cold, typ samples) | rf, extracted qcell |
| Model rejection with the threshold moved one code (own row) | at least 30 dB | 42.5 dB | 34.1 dB (fast_cold) | model bench |
| Codes with at least 30 dB at the model's trim (own row) | at least 4 | 7 | 4 (fast_cold) | model bench |
| DAC step 15 to 16 against the mean step (own row, qcell) | 0.8 to 1.2 | 0.996 | 1.009 (slow_cold) | qcell deck, extracted |

The trims chosen by the tester's rule are 3 at typ, 0 at both slow corners and 6 at fast_cold, with locked
codes 3, 4, 5 and 2 and the notch 20 MHz below to 30 MHz above 7.3 GHz. The transient rejection at the other
corners is 52.2 dB (slow_hot), 73.8 dB (slow_cold) and 39.2 dB (fast_cold). It reads below the S-parameter figure in
part from the transient itself: at typ it read 37.3 dB at reltol 1e-4 and 39.0 dB at 5e-5 against 42.5 dB from
S-parameters (doc/failures.md). The noise figure comes from
.noise with the code held; ngspice has no periodic noise analysis, so the noise of the clocked comparator and
logic is left out, and they are idle after lock.

At the crossings of the ranges (slow and cold, fast and hot at low supplies, each device corner against the
other passive corner) the rf bench meets every row (34.1 to 47.4 dB of rejection, `make crossings`,
schematic), and the kick decays in 3.08 to 3.57 ns with rfout at 50 ohm, shorted and open at every corner
(`make loadkick`).

## Calibration

The trim is chosen as a production tester would. The tester calibrates at trim 3 (at trim 0 when trim 3 finds
no growing code), holds that code, measures S21(5.8 GHz) - S21(7.3 GHz) at all eight trims, keeps the best
trim, and calibrates again there. The part then calibrates itself at every power-up with that trim held.

| Phase | Cycles | What happens |
|---|---|---|
| Reset release | 2 | rst_n is synchronised to clk |
| Wait | 10 | bias, LNA and DAC settle; the comparator must read "decays" in the last cycle |
| Trial, five times | 6 each | quench at code 0 (the comparator must read "decays"), kick on, trial code applied with the kick still on (arm), release, two cycles of growth, decision |
| Back-off | 0 | c_cal from c_osc in the cycle that starts the verify kick |
| Verify | 7 | a trial at c_cal and one more reading; it must read "decays", else the code steps down by one (saturating at 0) and cal_err rises |
| Locked | | cal_done high, code held |

With a quiet input the lock comes 485 ns after supply-valid at every corner. One busy reading of a quench
drops the verdict of the trial before it and repeats that trial (eight cycles more, 565 ns), and a busy wait
repeats the wait (ten cycles more, 585 ns). A second busy reading ends the search with cal_err. These cases
are checked by the logic's testbench (below), and the lock time of the whole circuit by the top bench.

The arm cycle matters because the DAC's tail current lags its code by about 2 ns. When the code was applied at
the release itself, the kick's ring died before the trap could grow, and the search found c_osc up to four
codes above the small-signal threshold at slow_cold.

![calibration and tones](plots/top_typ.png)

## The model

The Python model (model/) rebuilds the whole small-signal path from block decks run at the same corner, with
the extracted qcell under sign-off. The LNA and the buffer enter as two-ports with their noise parameters
(Fmin, Rn and the optimum source admittance, fitted from .noise at six source impedances), the tank as L, C
and G at each trim, the pair as its conductance and capacitance at each of the 32 codes, and the detector and
kick as the loads they put on a and b. The model runs the logic's search and back-off on the trap's net
conductance, applies the tester's trim rule, and predicts the rejection, the noise figure and the rejection
left when the threshold moves by one code of mismatch either way. The model bench then simulates the
transistors at the model's trim and code.

Figures of the model bench in CI's `signoff run` (extracted qcell); the transistor columns are the whole
core simulated at the model's trim and code.

| Corner | Trim | c_cal | Deepest code | Threshold code | Rejection, model / transistors | Noise figure, model / transistors | Rejection at c_cal - 1 / + 1 | Worst with the threshold moved one code | Codes with 30 dB |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3 | 3 | 3 | 18.12 | 42.54 / 42.54 dB | 2.306 / 2.306 dB | 39.42 / 38.37 dB | 42.54 dB | 7 |
| slow_hot | 0 | 4 | 4 | 21.80 | 48.06 / 48.06 dB | 3.209 / 3.210 dB | 41.06 / 44.71 dB | 48.06 dB | 10 |
| slow_cold | 0 | 5 | 5 | 23.76 | 43.86 / 43.87 dB | 2.948 / 2.949 dB | 40.90 / 41.32 dB | 40.90 dB | 10 |
| fast_cold | 6 | 2 | 1 | 14.18 | 34.12 / 34.12 dB | 1.776 / 1.776 dB | 36.45 / 30.25 dB | 34.12 dB | 4 |

The rejection error, the gated figure of the specification's model agreement row (at most 3 dB at typical), is
0.003 dB at typical and at most 0.005 dB at the other corners. With the schematic qcell by hand (`make model`)
the error is 0.7 to 1.5 dB, because ngspice 45 lets a selft=0 HBT take the self-heating of the device
evaluated before it, which warms the schematic pair by about 8 K in the whole core but not in the model's
block decks. The threshold code is the continuous code where the trap's net conductance crosses zero. The
search itself is not simulated here: the model takes c_osc as the first code above the threshold, while the
transistors' search lands 0 to 2 codes higher (the rf rows below). The model's records at every corner, with
the trap by trim and code and the rejection band, are in `doc/runs/model_*.txt` (`make model-records`,
schematic).

![rejection against code and trim](plots/rejection_typ.png)

## The logic

cal_sar.sv is checked by a self-checking testbench in Icarus around a behavioural model of the trap, detector
and comparator (rtl/tb/). Its 43 cases cover a threshold at every code from 0 to 31, the comparator stuck
high and stuck low, bursts over one and two quench readings and over a trial's decision, a busy wait, no
growing code, a verify kick that grows (at codes 0, 2 and 6), and the lock time with one repeat. A reset
test checks that no output bit is unknown from the assertion of rst_n to ten cycles after its release, with
`grows` driven, unknown and floating.

The stock OpenROAD flow places and routes cal_sar on the kit's standard cells (flow/), with the slow
(1.08 V) and fast (1.32 V) Liberty for repair, a 100 MHz clock, 25 % of the period for each port, and a 5 %
derate on cells and nets when each corner is timed alone with its own RC rules.

| Figure | Slow corner (1.08 V) | Fast corner (1.32 V) | Specification |
|---|---|---|---|
| Worst setup slack | 5.192 ns | 6.519 ns | at least 0 |
| Worst hold slack | 0.2493 ns | 0.1372 ns | at least 0 |
| Routing and antenna violations | 0 (both) | | 0 |

The block has 354 cells on a 96 by 94.5 um core (9,072 um2). The flow and its timing take about 2 minutes of
one core (the flow bench in CI).

## Curves

![S-parameters](plots/sparameters_typ.png)

![noise figure](plots/noise_typ.png)

![qcell layout](plots/qcell_layout.png)

The plots are drawn by `make plots` (doc/plots/make_plots.py) from the typical rf and top runs of sign-off and
from the code sweep record, and the layout picture by doc/plots/layout_png.py.

## What was not run

The rf bench runs mismatch at typical in CI and at slow_cold by `make mismatch`; slow_hot and fast_cold were
not run with mismatch on this design. Steady tones during calibration were run at one corner and tone at a
time and from -60 dBm up (README, Ports): -56 dBm left the search unchanged where it was run, -50 dBm moved the
code by one at slow_hot (7.3 GHz) and ended in cal_err at fast_cold (5.8 GHz); tones during calibration were
not run with mismatch, nor as two tones at once. The records in doc/runs/ were made before the calibration
transients moved to reltol 1e-3 and supply-valid to 20 ns, and were not run again since. And
the CI time in the README was taken with other sweeps sharing the machine. The rejection band beyond the code
sweep's 6.3 to 8.3 GHz, a second offset notch, and layout of any block but qcell are not part of this
release. The open items are listed in the project's pending list.
