# ratnotch

ratnotch is a 5.8 GHz low-noise amplifier for the receive path of a heterodyne 5 GHz WLAN radio on IHP SG13G2,
with an on-chip notch at the 7.3 GHz image. The notch is a parallel LC trap in series with the LNA output. A
cross-coupled npn13G2 pair across the trap cancels its loss, and a 5-bit current DAC sets the pair's tail current.
At start-up a successive-approximation search (SystemVerilog, run in ngspice through d_cosim and Verilator) kicks
the trap at trial codes, finds the lowest code at which its envelope grows, and backs off from it. A 3-bit
capacitor trim centres the trap on 7.3 GHz once per part.

```
        vdd 1.35-1.65 V                                              vdd_lv 1.08-1.32 V
rfin -> lna --A--+--[ tank: LN || CN || trim bank ]--+--B--> buffer -> rfout (50 ohm)
    Lb, Le,   LL |                                   |
    Q1/Q2        +---------- qcell pair -------------+
    mirror       |               | tail DAC          |
                 +--> detector: preamp (A-B) -> envelope follower -> hold ---> comparator --+
                      qcell DAC <-- code[4:0] -- cal_sar (d_cosim) <-- clk, rst_n <---------+
                      kick -> B <-- kick, track --'
bias (PTAT with start-up) -> lna mirror, buffer, DAC unit current, detector, kick
```

Every block is a transistor-level schematic except the drawn core, qcell (the pair, its cascode and the
5-bit DAC), which is drawn in Magic by `layout/qcell.tcl`, checked with KLayout DRC and netgen LVS in
`signoff/qcell.toml`, and simulated from its extracted netlist in every bench of `signoff/ratnotch.toml`. The
Python model, the logic's own benches and flow, and the datasheet follow; what is not met or not built yet is
listed in `signoff/pending`, which CI prints.

![qcell layout](doc/plots/qcell_layout.png)

## Results

Figures from CI's `signoff run signoff/ratnotch.toml` on a clean clone at the commit that carries this table
(typ: tt, vdd 1.5 V, vdd_lv 1.2 V, 27 C; slow_hot and slow_cold: ss with wcs passives, vdd 1.35 V, vdd_lv
1.08 V, 85 C and -20 C; fast_cold: ff with bcs passives, vdd 1.65 V, vdd_lv 1.32 V, -20 C). qcell is simulated
from its extracted layout and every other block from its schematic.

| Row | Specification | Typical | Worst corner | Source |
|---|---|---|---|---|
| Gain S21 at 5.8 GHz | at least 10 dB | 18.0 dB | 13.2 dB (slow_hot) | extracted qcell |
| S11 at 5.8 GHz | at most -10 dB | -37.0 dB | -12.4 dB (slow_hot) | extracted qcell |
| Image rejection S21(5.8) - S21(7.3), trimmed and calibrated | at least 30 dB | 42.5 dB | 34.1 dB (fast_cold) | extracted qcell |
| Image rejection, 8 mismatch samples at typical | at least 30 dB | 37.0 to 41.0 dB | 37.0 dB (sample 8) | extracted qcell |
| Noise figure at 5.8 GHz (.noise, locked code) | at most 5.0 dB | 2.31 dB | 3.21 dB (slow_hot) | extracted qcell |
| Least mu, 0.1 to 20 GHz, at c_cal, c_cal + 1, c_cal + 2 | at least 1 | 1.017 | 1.012 (fast_cold) | extracted qcell |
| Lock after supply-valid | at most 600 ns | 425.2 ns | 425.3 ns (slow corners) | extracted qcell |
| Ring-down by 40 dB after the verify kick | at most 100 ns | 2.86 ns | 2.92 ns (slow_cold) | extracted qcell |
| Transient image rejection, -50 dBm tones, self-calibrated | at least 30 dB | 37.3 dB | 37.3 dB (typ) | extracted qcell |
| Power of both rails after lock | at most 20 mW | 12.6 mW | | extracted qcell |
| Bias start-up, 10 ns and 10 us ramps | at most 80 ns | 15.0 ns | 23.9 ns (slow_cold) | schematic |
| Comparator offset, 8 mismatch samples at every corner (own row) | 5 to 40 mV | | 8.0 to 22.5 mV | schematic |
| DAC step 15 to 16 over the mean step (own row, `signoff/qcell.toml`) | 0.8 to 1.2 | 0.997 | 1.009 (slow_cold) | extracted qcell |
| IIP3 at 5.8 GHz (stretch) | at least -10 dBm | -14.4 dBm, unmet | | extracted qcell |

The transient rejection at the other corners is 45.3 dB (slow_hot), 45.0 dB (slow_cold) and 39.3 dB
(fast_cold). The trim, locked code and notch offset that rf chose are 3, 2 and -20 MHz at typ, 0, 4 and
+10 MHz at slow_hot, 0, 5 and +20 MHz at slow_cold, and 6, 1 and +30 MHz at fast_cold. The noise figure comes
from .noise with the code held, so it leaves out the noise that the clocked comparator and logic would add if
they ran; after lock they are idle.

The notch's window, from `make codesweep CORNER=...` on the schematic (`doc/runs/codesweep_*.txt`):

| Corner | Chosen trim | Deepest code | Locked code | Threshold code, c_osc found | Codes with 30 dB | 30 dB band at the locked code |
|---|---|---|---|---|---|---|
| typ | 3 | 3 | 3 | 18, 20 | 6 | 160 MHz |
| slow_hot | 0 | 4 | 4 | 21, 23 | 9 | 205 MHz |
| slow_cold | 0 | 5 | 5 | 24, 26 | 10 | 195 MHz |
| fast_cold | 6 | 1 | 1 | 14, 15 | 3 | 130 MHz |

The trim steps run from 146 MHz at trim 0 to 101 MHz at trim 7 (fast_cold, code 2) and from 140 to 101 MHz at
typ; the four corners need trims between 0.0 (slow_hot) and 6.3 (fast_cold) to centre the notch. fast_cold's
window is cut at code 0 by the 7-unit pedestal, which the slow corners need at the top of the range; that and
the search's margin at slow_cold with mismatch are open in `signoff/pending`.

Recorded runs outside CI, in `doc/runs/`: the crossings (`make crossings`, made while the design was being
changed and listed for a rerun), the kick's ring-down with rfout at 50 ohm, shorted and open (`make loadkick`),
the transient rejection at -44 dBm against -50 dBm at typ and slow_cold (`make reject44`, `benches/top.py`:
36.2 against 35.3 dB and 52.5 against 53.3 dB), and the comparator's offset (`make offset`).

Time: the whole CI (`.ci/run` on a clean clone with an empty HOME, at the commit that carries this table) took
70 min 25 s of wall time and 5.6 hours of CPU on 8 cores, with three other simulations of a mismatch sweep
sharing the machine. That is past the 30 minute aim and is listed in `signoff/pending`. The longest benches in
that run, each one ngspice thread but slowed by the sharing, were top at fast_cold (32 min from the first to
the last file of its run folder) and rf at fast_cold (28 min); unloaded, a calibration transient takes about
4 minutes and top's whole run about 6. The rf rows with mismatch run 8 more rf benches at typical, each with
two calibration transients.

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
open), `make signoff`. Each takes `CORNER=slow_cold` and the like; `JOBS=N` sets how many ngspice runs the
sweeps start at once. The benches outside `signoff` (`make rf`, `make top` and the sweeps) simulate the
schematic of qcell; `signoff` simulates its extracted layout.

The trim is chosen as a production tester would: calibrate at the middle trim (at trim 0 when the middle
trim does not lock, as at slow_cold), hold that code, keep the trim with the largest S21(5.8 GHz) -
S21(7.3 GHz), and calibrate again there (`benches/trim.py`). The long benches print each step as it starts
and ends.

### Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/ratnotch.toml`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every simulation |
| Verilator, with ngspice's vlnggen script | builds the search into the library that d_cosim loads |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, standard cells, Magic's device generators and KLayout's rules |
| Magic, netgen, KLayout | the drawn core, its extraction, LVS and DRC (run by `signoff`) |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | benches, measurements and tests (`requirements.txt`) |

CI (`.ci/run`) installs what it uses, builds the logic, runs `make test`, builds the layout, then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| rfin | in | RF | 50 ohm input, DC-blocked on chip. At most -50 dBm until cal_done rises |
| rfout | out | RF | 50 ohm output of the buffer, DC-blocked |
| vdd | supply | 1.35 to 1.65 V | LNA, trap, pair, buffer, bias |
| vdd_lv | supply | 1.08 to 1.32 V | DAC, detector, comparator, kick, logic |
| vss | ground | | |
| clk | in | vdd_lv | 100 MHz calibration clock |
| rst_n | in | vdd_lv | low until both rails are valid; its rising edge starts the calibration |
| trim[2:0] | in | vdd_lv | static frequency trim |
| cal_done, cal_err | out | vdd_lv | lock and failure flags |
| code[4:0] | out | vdd_lv | locked DAC code, for test |

The input should carry no more than -50 dBm until cal_done. A steady tone at rfin during calibration adds to
the envelope that the search judges and can shift the locked code without raising cal_err. At typical, tones
of -70 to -50 dBm at 5.8 or 7.3 GHz from power-up left every trial of the search as it was with a quiet input;
at -44 dBm (the largest tried) the locked code stayed, but a 5.8 GHz tone moved c_osc up by one code
(`make tonecal`, `doc/runs/`, on the earlier DAC of 19 uA units; not rerun since). Other corners are not
run. cal_err rises when the comparator reads "grows" on a
quiet trap twice (stuck, or a burst), when no code grows, and when the verify kick grows; it makes no claim
about a steady input.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `ratnotch.spice` |
| `rtl/` | the calibration search and its d_cosim wrapper |
| `layout/` | the Magic script that draws qcell |
| `benches/` | command benches (`rf.py`, `top.py`, `iip3.py`), the trim script, the bias, comparator and qcell decks, sweeps (`codesweep.py`, `tonecal.py`, `loadkick.py`), the crossings' corners, block decks in `blocks/` |
| `tests/` | tests of the measurement code; planted faults in `tests/faults/` |
| `scripts/` | the block-deck runner, the crossings and the run tables |
| `doc/` | design review table, design failures, recorded runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
