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

This is the first cut: every block is transistor-level schematic and works at the typical corner. Corners,
mismatch, the drawn core, the Python model, the logic's own benches and its flow follow; what is not met or
not built yet is listed in `signoff/pending`, which CI prints.

## Results at typical

Schematic (no layout), typical corner (tt, vdd 1.5 V, vdd_lv 1.2 V, 27 C). Each figure names the run that
made it; a run is a command of this repository at the commit that carries this table.

| Figure | Value | Specification | Run |
|---|---|---|---|
| Gain S21 at 5.8 GHz | 19.1 dB | at least 10 dB | `make rf` |
| S11 at 5.8 GHz | -16.8 dB | at most -10 dB | `make rf` |
| Image rejection S21(5.8) - S21(7.3), trimmed and calibrated | 32.2 dB | at least 30 dB | `make rf` |
| Noise figure at 5.8 GHz (.noise, locked code) | 2.26 dB | at most 5.0 dB | `make rf` |
| Least mu, 0.1 to 20 GHz, at c_cal, c_cal + 1, c_cal + 2 | 1.017, 1.017, 1.017 | at least 1 | `make rf` |
| Chosen trim, notch offset from 7.3 GHz | 3, +60 MHz | | `make rf` |
| Locked code c_cal | 3 | | `make rf`, `make top` |
| Lock after supply-valid | 425 ns | at most 600 ns | `make top` |
| Ring-down by 40 dB after the verify kick | 2.8 ns | at most 100 ns | `make top` |
| Transient image rejection, -50 dBm tones | 35.1 dB | at least 30 dB | `make top` |
| Power of both rails after lock | 12.6 mW | at most 20 mW | `make top` |
| Bias start-up, 10 ns and 10 us ramps | 15.0 ns, 0 ns | at most 80 ns | `make bias` |
| Deepest-notch code, small-signal threshold code | 4, 11 | | `make codesweep` |
| Codes with at least 30 dB, 30 dB band at the deepest code | 2, 170 MHz | | `make codesweep` |
| Image rejection over 8 mismatch samples (trim and calibration each) | 29.4 to 33.3 dB, one sample short | at least 30 dB | `make mismatch` |
| Comparator offset, 8 mismatch samples at each of the four corners | 8.0 to 28.0 mV | 5 to 40 mV, own row `comparator_offset` | `make offset` |
| Steady tone on rfin from power-up, 5.8 or 7.3 GHz: search unchanged, locked code unchanged | up to -50 dBm, up to -44 dBm | | `make tonecal` |

At the four corners of the specification (typ; slow_hot ss 1.35 V 85 C; slow_cold ss 1.35 V -20 C; fast_cold
ff 1.65 V -20 C), schematic, worst case of `signoff run signoff/ratnotch.toml` in CI:

| Figure | Worst | Where | Specification |
|---|---|---|---|
| Gain S21 at 5.8 GHz | 13.9 dB | slow_hot | at least 10 dB |
| S11 at 5.8 GHz | -9.3 dB, unmet | slow_hot | at most -10 dB |
| Image rejection, trimmed and calibrated | 32.2 dB | typ | at least 30 dB |
| Noise figure | 3.15 dB | slow_hot | at most 5.0 dB |
| Least mu | 1.012 | fast_cold | at least 1 |
| Lock after supply-valid | 425.3 ns | slow_hot | at most 600 ns |
| Ring-down by 40 dB | 3.06 ns | slow_hot | at most 100 ns |
| Transient image rejection, -50 dBm tones | 31.0 dB | fast_cold | at least 30 dB |
| Bias start-up | 23.9 ns | slow_cold | at most 80 ns |

The noise figure comes from .noise with the code held, so it leaves out the noise that the clocked comparator
and logic would add if they ran; after lock they are idle.

Time of one run at typical, each ngspice run on one thread: rf 8 min 57 s and top 15 min 13 s (`make rf` and
`make top` at this commit, each sharing the 8-core machine with about seven other runs; an earlier commit took
7 min 54 s and 12 min 39 s with fewer runs beside it). Each includes its own trim search with two calibration
transients of 540 ns. The whole CI (`.ci/run` on a clean clone with an empty HOME, at the commit that
added the comparator_offset row, nothing else running): 26 min 13 s of wall time on 8 cores.

## Using it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make top` | the main job: builds the logic library, then the top bench at typical (trim, cold start, calibration, ring-down, idle power, two -50 dBm tones) |
| `make test` | the tests of the measurement code |

Other targets: `make rf`, `make bias`, `make iip3`, `make codesweep` (per-code sweep and the search against the
small-signal threshold), `make reject44` (transient rejection at -44 dBm tones), `make mismatch` (rf over 8
mismatch samples), `make offset` (the comparator's offset with mismatch at every corner), `make tonecal`
(calibration with a steady tone on rfin, `GHZ=5.8` or `7.3`), `make signoff`. Each takes `CORNER=slow_cold`
and the like; `JOBS=N` sets how many ngspice runs the sweeps start at once.

### Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/ratnotch.toml`); only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every simulation |
| Verilator, with ngspice's vlnggen script | builds the search into the library that d_cosim loads |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and standard cells |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest | benches, measurements and tests (`requirements.txt`) |

CI (`.ci/run`) installs what it uses, builds the logic, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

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
(`make tonecal`, `doc/runs/`). Other corners are not run. cal_err rises when the comparator reads "grows" on a
quiet trap twice (stuck, or a burst), when no code grows, and when the verify kick grows; it makes no claim
about a steady input.

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `ratnotch.spice` |
| `rtl/` | the calibration search and its d_cosim wrapper |
| `benches/` | command benches (`rf.py`, `top.py`, `iip3.py`), the trim script, the bias and comparator decks, sweeps (`codesweep.py`, `tonecal.py`), block decks in `blocks/` |
| `tests/` | tests of the measurement code; planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, recorded runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
