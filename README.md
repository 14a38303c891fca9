# ratnotch

ratnotch is a 5.8 GHz low-noise amplifier for the receive path of a heterodyne 5 GHz WLAN radio on IHP SG13G2,
with two on-chip notches at the 7.3 GHz image. Each notch is a parallel LC trap in series with the signal path,
and a cross-coupled npn13G2 pair across each trap cancels its loss, with a 5-bit current DAC setting the pair's
tail current. Trap 1 sits between the LNA's output a and b. A second stage (an emitter follower into a
common-base stage) isolates it from trap 2, which sits between c and d, so that the two notches add in dB
instead of cancelling each other's reactance. At start-up a successive-approximation search (SystemVerilog, run
in ngspice through d_cosim and Verilator) kicks trap 1 at trial codes, finds the lowest code at which its
envelope grows, and backs off from it. Trap 2 holds code 0 during the search and takes the locked code after it.
One 3-bit capacitor trim centres both traps on 7.3 GHz once per part.

```
        vdd 1.35-1.65 V                                                              vdd_lv 1.08-1.32 V
rfin -> lna --a--[ trap 1 + qcell ]--b--> stage 2 --c--[ trap 2 + qcell ]--d--> buffer -> rfout (50 ohm)
                  |        ^ code[4:0]                         ^ code_b[4:0]
                  |        |                                   |
                  +--> detector (a-b) -> hold -> comparator --> cal_sar (d_cosim) <-- clk, rst_n, wide
                       kick -> b <-- kick, track --'           | its own clock gated off after lock
trim[2:0] -> both banks; wide AND cal_done -> trap 2's offset branch on, trap 1's off
bias (PTAT with start-up) -> lna, stage 2, buffer, both DACs, detector, kick
```

The pin `wide` chooses the mode:

| wide | Mode | Notches | Use |
|---|---|---|---|
| low | deep (default) | both on the trimmed image frequency | the deepest rejection at 7.3 GHz; the locked rows are read here |
| high | wide band | trap 2's tank about 440 MHz lower, trap 1's about 10 MHz higher | the 30 dB band reaches 200 to 230 MHz lower, with 59 dB and more kept at 7.3 GHz (55.2 dB in the worst mismatch sample, typ sample 1 in CI) |

The search runs with the banks in the deep state whatever the pin holds, and a kit gate passes the pin to
the banks only from cal_done on, so one calibration and one trim serve both modes and the pin may change
at any time after lock. rst_n low returns the banks to the deep state for the next search.

Every block is a transistor-level schematic except the drawn core, qcell (the pair, its cascode and the
5-bit DAC), which is drawn in Magic by `layout/qcell.tcl`, checked with KLayout DRC and netgen LVS in
`signoff/qcell.toml`, and simulated from its extracted netlist in every bench of `signoff/ratnotch.toml`. A
Python model (`model/`) rebuilds the small-signal path from block decks at each corner and is compared with
the transistors. The logic has its own testbench and reset test in Icarus (`rtl/tb/`) and goes through the
kit's stock OpenROAD flow (`flow/`). The datasheet is [doc/datasheet.md](doc/datasheet.md). What is not met is
listed in `signoff/pending`, which CI prints.

![qcell layout](doc/plots/qcell_layout.png)

## Results

Figures from CI's `signoff run signoff/ratnotch.toml` on a clean clone of 44a24d0 (typ: tt, vdd 1.5 V, vdd_lv
1.2 V, 27 C; slow_hot and slow_cold: ss with wcs passives, vdd 1.35 V, vdd_lv 1.08 V, 85 C and -20 C;
fast_cold: ff with bcs passives, vdd 1.65 V, vdd_lv 1.32 V, -20 C), which ended in SIGNOFF OPEN ratnotch: all 38 spec items met, and 5 of the 6 planted faults caught, the sixth being the listed miss of `signoff/pending` (design review R47).
SIGNOFF PASS qcell came before it. OPEN is not a sign-off. qcell is simulated from its extracted layout in both
traps and every other block from its schematic. The locked rows read the deep mode. The datasheet has the rest.

| Row | Specification | Typical | Worst corner | Source |
|---|---|---|---|---|
| Gain S21 at 5.8 GHz, deep / wide | at least 10 dB | 17.30 / 18.09 dB | 11.87 / 12.98 dB (slow_hot) | extracted qcell |
| S11 at 5.8 GHz, deep / wide | at most -10 dB | -22.9 / -22.9 dB | -14.8 / -14.8 dB (fast_cold) | extracted qcell |
| Image rejection S21(5.8) - S21(7.3), deep / wide | at least 30 dB | 78.4 / 59.0 dB | 78.4 dB (typ) / 59.0 dB (typ) | extracted qcell |
| Image rejection, 8 mismatch samples at typical, deep (wide) | at least 30 dB | 77.1 to 88.8 dB (55.2 to 62.0 dB) | 77.1 dB (sample 1; wide 55.2 dB, sample 1) | extracted qcell |
| Noise figure at 5.8 GHz (.noise, locked code, 290 K source), deep / wide | at most 5.0 dB | 2.70 / 2.73 dB | 4.30 / 4.44 dB (slow_hot) | extracted qcell |
| Least mu, 0.1 to 20 GHz, at the locked codes, + 1 and + 2 | at least 1 | 1.017 | 1.012 (fast_cold) | extracted qcell |
| Lock after supply-valid | at most 600 ns | 485.3 ns | 485.5 ns (slow corners) | extracted qcell |
| Ring-down by 40 dB after the verify kick | at most 100 ns | 2.99 ns | 3.23 ns (slow_hot) | extracted qcell |
| Transient image rejection, -50 dBm tones, self-calibrated | at least 30 dB | 72.7 dB | 66.8 dB (fast_cold) | extracted qcell |
| Transient image rejection in wide mode, at typical, after the pin's change in the same run | at least 30 dB | 58.1 dB (code 3 held through the change) | | extracted qcell |
| Both traps' ring-down by 40 dB after the mode pin rises, at typical | at most 30 ns | 3.60 ns | | extracted qcell |
| Power of both rails after lock | at most 20 mW | 15.7 mW | 18.2 mW (fast_cold, no limit) | extracted qcell |
| Bias start-up, 10 ns and 10 us ramps | at most 80 ns | 30.4 ns | 44.4 ns (slow_cold) | schematic |
| Model rejection against the transistors | at most 3 dB | 0.46 dB | 3.82 dB (slow_cold, no limit) | model, extracted qcell |
| IIP3 at 5.8 GHz (stretch) | at least -10 dBm | -22.98 dBm, unmet | | extracted qcell |

Rows of the second notch (own rows, every corner unless named), same run:

| Row | Limit | Typical | Worst corner |
|---|---|---|---|
| 30 dB band around 7.3 GHz in wide mode, taken within 7.3 GHz plus or minus 1 GHz | at least 600 MHz | 1515 MHz (6.785 to past 8.3 GHz) | 1474 MHz (fast_cold, from 6.826 GHz) |
| 40 dB band in wide mode, and both bands in deep mode (printed) | | 1429; 1300 and 1197 MHz | 900 MHz (fast_cold, wide) |
| Trap 2's net conductance at its held code + 2, 5 to 9 GHz, both modes | above 0 | 0.437 mS | 0.339 mS (slow_hot) |
| Trap 2's ring-down by 40 dB after a kick at d, both modes | at most 100 ns | 3.23 ns | 3.63 ns (slow_hot) |
| Both traps' net conductance at the safe code 0 | above 0 | 0.831 mS | 0.783 mS (slow_cold) |
| Edges of the logic's own clock after lock | 0 | 0 | 0 (every corner) |
| Model's wide-mode 30 dB band against the transistors' | at most 15 % | 0.12 % | 0.14 % (slow_hot) |

The project's other own rows hold too: the comparator's offset over 8 mismatch samples at every corner is
8 to 28 mV (5 to 40 mV); c_osc is 0 or 1 code above the small-signal threshold code at every corner and in every
mismatch sample at typical; trap 1's margin at c_cal + 2, the worse of the two modes, is at least 0.459 mS (slow_hot); the model's
rejection with the threshold moved one code either way is at least 78.8 dB (typ) (at least 30 dB), with
24 (fast_cold) to 32 codes of 30 dB (at least 4); a search restarted by rst_n relocks at the undisturbed code; and
`signoff/qcell.toml` holds the DAC step from 15 to 16 against the mean step (0.997 to 0.998).

| Corner | Trim | Trap 1 / trap 2 code, deep | Same, wide | c_osc, threshold code | Rejection deep / wide (S-parameters) | Transient rejection | 30 dB band's lower edge, wide / deep | Gain deep / wide | NF deep / wide | Power after lock | Lock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3 | 3 / 3 | 3 / 3 | 20, 19 | 78.4 / 59.0 dB | 72.7 dB | 6.785 / 7.000 GHz | 17.30 / 18.09 dB | 2.70 / 2.73 dB | 15.7 mW | 485.3 ns |
| slow_hot | 1 | 5 / 5 | 5 / 5 | 24, 24 | 97.8 / 72.2 dB | 69.6 dB | 6.705 / 6.931 GHz | 11.87 / 12.98 dB | 4.30 / 4.44 dB | 13.3 mW | 485.5 ns |
| slow_cold | 1 | 4 / 4 | 4 / 4 | 23, 23 | 112.5 / 75.1 dB | 72.8 dB | 6.714 / 6.942 GHz | 12.69 / 13.77 dB | 3.26 / 3.35 dB | 10.3 mW | 485.5 ns |
| fast_cold | 6 | 2 / 2 | 2 / 2 | 16, 16 | 81.0 / 59.4 dB | 66.8 dB | 6.826 / 7.025 GHz | 22.23 / 22.69 dB | 1.84 / 1.85 dB | 18.2 mW | 485.3 ns |

The codes, rejection, bands, gain and noise come from the rf bench, and the transient rejection, power and lock
from the top bench, whose own calibrations locked the same codes. In the code sweep records (`make codesweep`,
schematic), trap 2's own best code with trap 1 at its locked code is 4, 5, 5 and 2 in deep mode, against the
held 3, 5, 4 and 2; in wide mode it is 10, 21, 19 and 5, where the
rejection at 7.3 GHz hardly depends on it (at most 1.5 dB). The wide mode's offset now goes
below the image (design review R50): its 30 dB band starts 200 to 230 MHz lower than the deep mode's, and it
keeps 59 dB and more at 7.3 GHz. After lock the top bench sees no edge of the comparator's clock or the logic's
clock and no code change on either trap at any corner. The noise figure comes from .noise with the codes held
and is referred to a 290 K source (F = 1 + (F_T - 1) T / 290 at the corner's temperature T); it leaves out the
noise that the clocked comparator and logic would add if they ran, and after lock they do not.

Records outside CI, in `doc/runs/`, on the two-trap design with the wide mode's offset below the image
(schematic qcell unless named):
- the rf bench at typ in both modes (`doc/runs/rf_typ_modes.txt`, `python3 benches/rf.py`): code 3 in both
  modes, c_osc 20 against a threshold of 19, 79.4 dB deep and 59.4 dB wide at 7.3 GHz, the wide mode's 30 dB
  band from 6.794 GHz against 7.009 GHz in deep mode;
- the code sweep at the four corners (`make codesweep`), with trap 2's conductance and rejection by its own code
  in both modes: its held code is 0 or 1 below its best in deep mode, and in wide mode its code moves the
  rejection at 7.3 GHz by at most 1.5 dB;
- the centring record at fast_cold (`make centring`): one trap at a time with 5 fF added or taken off, or its
  coil 3 % larger or smaller, then the trim rule and a calibration in each mode: 73.0 dB and more in deep mode
  and 48.6 dB and more in wide mode, no case missed;
- the model's records at the four corners on both traps and both modes (`make model-records`);
- the rf bench over 8 mismatch samples at slow_hot and at fast_cold in both modes (`make mismatch`, extracted
  qcell, `doc/runs/mismatch_slow_hot.txt` and `mismatch_fast_cold.txt`): every row met in every sample. At 7.3 GHz
  the samples keep 84.4 to 105.4 dB deep and 62.8 to 82.8 dB wide at slow_hot, and 75.8 to 85.3 dB deep and 55.6
  to 67.7 dB wide at fast_cold; the worst are fast_cold sample 7 in deep mode and fast_cold sample 1 in wide mode.
  c_osc is 0 or 1 code above the threshold in every sample, and trap 2's held code is within one code of its own
  best in deep mode. Gain in the samples spans 11.20 dB (slow_hot, deep) to 23.64 dB (fast_cold, wide) and NF
  reaches 4.65 dB (slow_hot sample 3, wide).

Not run again on this design: the centring record at the other three corners, the trim rule against the earlier
rule (`make trimrule`, of the one-trap design; the trims of CI's rf runs and of the records above are the same
four, and every mismatch sample takes its corner's trim), the headroom, load-kick, -44 dBm, tone and offset
records, and the crossings. Their files in `doc/runs/` are of the one-trap design.

Time: CI (`.ci/run` on a clean clone with an empty HOME) of 44a24d0 took 5382 s of wall time (89 min 42 s) and
571 minutes of user CPU on 8 cores, with nothing else running: 156 s on the build, tests and layout, 4333 s in the
signoff spec check and 893 s on the faults. Each bench run makes one calibration transient: rf takes both
modes' figures at one code, and top at typ changes the mode within its one run. The rf runs at the corners took
23 to 24 minutes and the typical mismatch samples 24 to 31 minutes, top at typ 36 minutes and at the other
corners 27 to 32 minutes, against signoff's 60 minute limit for a bench; iip3 (24 minutes) started after the
first samples and ended the spec check. On the same machine CI of 8d110c5, with two calibrations in every rf run
and two whole runs of top at typ, took 8750 s and 966 minutes of CPU. The run is within the 120 minute limit
on 8 cores, but past the 30 minute aim and past the CPU budget of 250 minutes (on 2 cores this work would take about
290 minutes); both are listed in `signoff/pending`. A 20 ps step limit for the calibration
transients was tried and left out (design review R56).

## Using it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make top` | the main job: builds the logic library, then the top bench at typical (trim, cold start, calibration, ring-down, idle power, two -50 dBm tones) |
| `make test` | the tests of the measurement code |

Other targets: `make rf`, `make bias`, `make iip3`, `make layout` (the drawn core into `build/layout/`),
`make codesweep` (per-code sweep and the search against the small-signal threshold), `make reject44`
(transient rejection at -44 dBm tones), `make mismatch` (rf over 8 mismatch samples), `make offset` (the
comparator's offset with mismatch at every corner), `make tonecal` (calibration with a steady tone on rfin,
`GHZ=5.8` or `7.3`), `make crossings` (every block's shortest bench at the crossings of the supply,
temperature and process ranges), `make loadkick` (the kick's ring-down with rfout at 50 ohm, shorted and
open), `make model` (the model and the transistors at its trim and code, at one corner), `make headroom` (the DAC's
headroom with its reference 3 sigma low, at every corner), `make model-records` (the
model's records at every corner: the trap by trim and code, the search's residual over the code range, the
rejection band), `make rtlbench` (the logic's testbench and reset test), `make flow` (cal_sar through the stock
OpenROAD flow), `make steplimit` (the calibration transient at a longer step limit, `STEP_PS=20`, against 10 ps),
`make plots` (the datasheet's curves), `make signoff`. Each takes `CORNER=slow_cold` and the like; `JOBS=N` sets how many ngspice runs the
sweeps start at once, by default the cores that the run may use (`nproc`). The benches outside `signoff` (`make rf`, `make top` and the sweeps) simulate the
schematic of qcell; `signoff` simulates its extracted layout.

The trim is chosen as a production tester would read it off a sweep: hold code 0, which cannot ring, keep the
trim with the largest S21(5.8 GHz) - S21(7.3 GHz), and calibrate there (`benches/trim.py`). On the one-trap
design this picked the same trim as the earlier rule (calibrate at the middle trim, hold its code, sweep,
calibrate again) at the four corners and in all 16 mismatch samples of the records at slow_hot and fast_cold
(`make trimrule`, `doc/runs/trimrule.txt`, extracted qcell), and it saves one calibration transient in every
bench whose trim is not the middle one. The long benches print each step as it starts and ends.

### Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/ratnotch.toml`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every simulation |
| Verilator, with ngspice's vlnggen script | builds the search into the library that d_cosim loads |
| Icarus Verilog | the logic's testbench and reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the stock flow for cal_sar and its timing at the slow and fast corners |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, standard cells, Magic's device generators and KLayout's rules |
| Magic, netgen, KLayout | the drawn core, its extraction, LVS and DRC (run by `signoff`) |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | benches, the model, measurements and tests (`requirements.txt`) |

CI (`.ci/run`) installs what it uses, builds the logic, runs `make test`, builds the layout, then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| rfin | in | RF | 50 ohm input, DC-blocked on chip. At most -56 dBm until cal_done rises |
| rfout | out | RF | 50 ohm output of the buffer, DC-blocked |
| vdd | supply | 1.35 to 1.65 V | LNA, both traps and pairs, stage 2, buffer, bias |
| vdd_lv | supply | 1.08 to 1.32 V | DAC, detector, comparator, kick, logic |
| vss | ground | | |
| clk | in | vdd_lv | 100 MHz calibration clock. In simulation it must run while rst_n is low: the d_cosim view takes the logic's reset at a clock edge |
| rst_n | in | vdd_lv | low until both rails are valid; its rising edge starts the calibration |
| trim[2:0] | in | vdd_lv | static frequency trim of both traps |
| wide | in | vdd_lv | mode: low for the deep notch, high for the wide band. The banks follow it from cal_done on, through a gate; the search runs in the deep state whatever it holds, so it may change at any time after lock, with no new search |
| cal_done, cal_err | out | vdd_lv | lock and failure flags |
| code[4:0] | out | vdd_lv | locked DAC code, for test |

The input should carry no more than -56 dBm until cal_done. A steady tone at rfin during calibration adds to
the envelope that the search judges. Tones at 5.8 or 7.3 GHz from power-up (`make tonecal`,
`doc/runs/tonecal_*.txt`, schematic):

| Corner | 5.8 GHz | 7.3 GHz |
|---|---|---|
| typ | -50 dBm: every trial unchanged; -44 dBm moves the code from 3 to 4 | -44 dBm: unchanged |
| slow_hot | -50 dBm: unchanged | -56 dBm: unchanged; -50 dBm moves the code from 5 to 4 (still 30 dB), cal_err low |
| slow_cold | -50 dBm: unchanged | -50 dBm: unchanged |
| fast_cold | -56 dBm: unchanged; -50 dBm: every trial reads "decays", code 31 with cal_err | -50 dBm: unchanged |

At fast_cold the gain to the trap is highest. A -50 dBm tone at 5.8 GHz leaves 24 mV peak to peak across the
trap, the preamplifier passes it at 400 mV peak to peak, and it lifts the envelope by 48 mV. A growing trap then
adds only about 13 mV to the envelope within a trial, where a quiet input gives 88 mV. That is below the
comparator's deliberate offset, so the trial reads "decays" (doc/failures.md). cal_err rises when the
comparator reads "grows" on a quiet trap twice (stuck, or a burst), when no code grows, and when the verify
kick grows. It makes no claim about a steady input.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `ratnotch.spice` |
| `rtl/` | the calibration search and its d_cosim wrapper; `rtl/tb/` the testbench, the behavioural trap and the reset test |
| `model/` | the Python model: block decks, the network and noise cascade, the search and its records |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for cal_sar |
| `layout/` | the Magic script that draws qcell |
| `benches/` | command benches (`rf.py`, `top.py`, `iip3.py`, `model.py`, `rtl.py`, `flow.py`), the trim script, the bias, comparator and qcell decks, sweeps (`codesweep.py`, `tonecal.py`, `loadkick.py`), the crossings' corners, block decks in `blocks/` |
| `tests/` | tests of the measurement code; planted faults in `tests/faults/` |
| `scripts/` | the block-deck runner, the crossings and the run tables |
| `doc/` | the datasheet, design review table, design failures, recorded runs, plots and their scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
