Design review
=============

The plan was reviewed before any circuit existed, by reviewers who worked concrete cases through it. Findings
R1 to R11 came from that round and R12 to R15 from a second reading of the plan. R16 to R21 were found while the
corners were closed and the core drawn. Each row gives the failing
case, its severity, the fix, and the test or run that covers it with its result. Runs named here are commands of
this repository at typical unless a corner is named. A run not made yet says so, with the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 42

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - One code above threshold settles near 20 mV across the trap. A fixed threshold on the envelope cannot
       see that through the detector's and comparator's offsets, so c_cal would scatter with mismatch.
     - blocker
     - Judge growth on one detector: a three-stage npn13G2 preamplifier, an emitter follower, a held sample of the
       quenched envelope, and a comparison 30 ns after the kick.
     - ``make codesweep CORNER=...`` (``doc/runs/codesweep_*.txt``, schematic): c_osc against the small-signal
       threshold code is 20 against 18 at typ, 23 against 21 at slow_hot, 26 against 24 at slow_cold and 15
       against 14 at fast_cold. With the detector as it stands the calibration transients find 19 against 18
       at typ and 15 against 14 at fast_cold. ``make mismatch CORNER=slow_cold`` found the threshold itself
       spread from code 21 to 29 over 8 samples, because the bias block's DAC reference spreads by -5 to +17 %
       with mismatch; the rerun on the final design (``doc/runs/mismatch_slow_cold.txt``) finds c_osc 3 to 4
       codes above the threshold in every sample, three samples at code 31, and 36.0 to 45.2 dB. The DAC
       current lags the code change at the kick's release by about 2 ns, so the kick's ring dies before the
       trap can grow. This stays open as ``search_at_corners``.
   * - R2
     - The 30 dB band of the notch is narrower than a trim step, and trimming by the S21 minimum at a fixed
       code misplaces it.
     - blocker
     - Trim by the largest S21(5.8) - S21(7.3) at the calibrated code, in one script (``benches/trim.py``)
       that rf, top and iip3 call. Trim branches resized to binary steps (R16).
     - ``make codesweep`` at the four corners: 30 dB band at the locked code 160 MHz (typ), 205 MHz (slow_hot),
       195 MHz (slow_cold) and 130 MHz (fast_cold), against trim steps of 101 to 146 MHz.
   * - R3
     - The code budgets contradict each other: too few codes in the 30 dB window, and floor() biases c_cal up.
     - major
     - A DAC unit of 9.5 uA with a pedestal of 7 units, c_cal = round((c_osc + p)(1 - k)) - p in fixed point
       with saturation, k = 0.64 from the per-code sweep (R17).
     - ``make codesweep``: codes with at least 30 dB at the chosen trim are 6 (typ), 9 (slow_hot), 10
       (slow_cold) and 3 (fast_cold), and the locked code is the deepest-notch code at every corner (3, 4, 5
       and 1). fast_cold's window is cut at code 0 by the pedestal and stays open as ``notch_window_codes``.
   * - R4
     - The DAC's drains on the pair's emitter node load it at 7.3 GHz, so the pair is not a two-terminal -gm/2.
     - major
     - A 20 um lv NMOS cascode between the DAC array and the pair's emitters.
     - Built and drawn. The model's deepest-notch code against the transistors' waits for the model.
   * - R5
     - The emitter follower from the inductive source at B shows negative output resistance, and its input
       conductance turns negative with reactive loads.
     - major
     - 39 ohm in the base and 2 kohm from B to vdd in the buffer; c_cal aimed below the deepest notch.
     - ``benches/blocks/buffer.sp``: input conductance at B at least 0.37 mS for every load at the crossings.
       rf: mu_min 1.012 or more at c_cal, c_cal + 1 and c_cal + 2 at every corner. ``make loadkick``: the
       kick at c_cal decays by 40 dB in 3.07 to 3.57 ns with rfout at 50 ohm, shorted and open at typ,
       slow_hot and fast_cold, and in 3.29 to 3.36 ns at slow_cold with trim 0 and code 4 held; its rerun
       with the present trim rule is listed.
   * - R6
     - Tones of -40 dBm put enough 5.8 GHz swing across the pair to cut gneg and the rejection.
     - major
     - Gain to A of about 19 dB, tones of -50 dBm in the top bench.
     - ``benches/top.py`` and ``make reject44`` (``doc/runs/top_*.txt``, ``reject44_*.txt``, schematic): at
       slow_cold 53.3 dB at -50 dBm and 52.5 dB at -44 dBm, at typ 35.3 and 36.2 dB, both within 1 dB.
   * - R7
     - The top bench as planned runs no trim search.
     - major
     - top is a command bench that runs the same trim script first, then one transient from a cold start that
       calibrates again at the chosen trim; its tones start 30 ns after the 600 ns lock limit.
     - CI's ``signoff run``: top at every corner (README).
   * - R8
     - Long transients of a 7.3 GHz tank with the logic could take CI far past its 30 minute aim.
     - major
     - Trapezoidal rule at a 10 ps step; top runs one calibration transient fewer than before; the circuit
       faults aim at the bias deck and the drawn core's LVS.
     - Times in the README, from CI on a clean clone.
   * - R9
     - A burst during one trial, or a comparator stuck high, gives a wrong code with cal_err low, and a step
       down from 0 wraps to 31.
     - minor
     - The comparator must read "decays" at the end of the wait and of every quench; one repeat in the whole
       search, a second busy reading ends it with cal_err; saturating arithmetic.
     - In ``rtl/cal_sar.sv``. The logic bench cases (stuck high, stuck low, burst) are not built yet and are
       listed in ``signoff/pending``.
   * - R10
     - With no pedestal the pair carries no current in reset, where the HBT self-heating network stalls cold;
       a wait of 80 ns ends at the start-up limit.
     - minor
     - selft=0 on npn13G2 instances under 0.2 mA, a pedestal (now 7 units), a wait of 10 cycles after a two-stage
       reset synchroniser.
     - ``make bias``: start-up 15 ns at typical; 24 ns at the slow and cold crossing (``make crossings``).
       top and bias at every corner run in CI.
   * - R11
     - Q1's forward Vbc at slow_cold is 0.5 to 0.55 V, not 0.4 V.
     - minor
     - Budget corrected; gain and noise at slow_cold carry it.
     - ``benches/blocks/lna.sp`` at slow_cold: Vbc 0.49 V, gain to A 22.5 dB, NF 2.4 dB. rf at slow_cold runs
       in CI.
   * - R12
     - Codes well above threshold finish growing before a sample held after the kick, so held and live
       envelopes match and such codes can read "decays".
     - blocker
     - The held sample is the quenched envelope, taken as the kick is released; the decision compares the live
       envelope with it through the comparator's deliberate offset.
     - In ``rtl/cal_sar.sv`` and the detector. ``make codesweep`` at typ: the trials at 24 and 20 read "grows"
       and those at 16, 18 and 19 "decays", against a small-signal threshold of 18.
   * - R13
     - With a quiet trap the comparator compares equal inputs, so its random offset decides.
     - major
     - A deliberate comparator offset towards "decays" from an unequal PMOS input pair.
     - ``benches/comparator.sp`` without mismatch: 15.5 mV at typical, 15.0 mV at slow_hot, 12.0 mV at
       slow_cold, 17.0 mV at fast_cold. The configuration's own row ``comparator_offset`` holds the offset
       between 5 mV (hold injection with margin) and 40 mV (growth signal of a code above threshold) for 8
       mismatch samples at every corner in each ``signoff run``; ``make offset`` records it
       (``doc/runs/offset.txt``): 8.0 to 28.0 mV. The first sizing failed this check (``doc/failures.md``).
       The deck now also runs a trial as the logic does, behind the detector's hold switch (widened to 1 um):
       over the 32 samples of CI's run the held node's error at the decision is -4.0 to -2.8 mV and the
       comparator's own kick on it -2.0 to +0.04 mV, against an offset in the trial of 10.8 to 40.4 mV.
   * - R14
     - A steady input tone during calibration passes the busy check and shifts the locked code without cal_err.
     - major
     - The Ports table states that rfin must be quiet until cal_done; cal_err makes no claim about a steady
       input.
     - ``make tonecal`` at trim 3 (``doc/runs/tonecal_typ_5.8ghz.txt``, ``tonecal_typ_7.3ghz.txt``): tones of
       -70 to -50 dBm at 5.8 or 7.3 GHz from power-up leave every trial unchanged; at -44 dBm the locked code
       stays 3, while a 5.8 GHz tone moves c_osc from 12 to 13. The Ports table allows -50 dBm. These runs
       were made on the earlier DAC; the rerun and the other corners are listed (``tone_during_calibration``).
   * - R15
     - Repeated trials push the lock past 600 ns.
     - major
     - Trials of five cycles (quench, kick, release and two more growth cycles), one repeat in the whole search:
       43 cycles after the reset synchroniser, 45 with a repeated trial and 53 with a repeated wait.
     - ``make top``: lock 425 ns after supply-valid with a quiet input, at every corner in CI. The logic bench's burst case with its
       600 ns check is not built yet and is listed in ``signoff/pending``.
   * - R16
     - The three trim branches came out 1 : 2.24 : 4.76 instead of binary (the off-state switch capacitance and
       the MIM perimeter), so steps of 110 to 155 MHz left the notch up to 80 MHz off at some corners and
       samples.
     - major
     - Branches resized to 1 : 2.00 : 4.02 (3.86, 5.25 and 7.26 um), the fixed capacitor to 11.7 um so that
       the four corners sit between trims 0 and 6.3.
     - Notch frequency at every trim and corner with the code held: steps of 97 to 146 MHz, falling evenly with
       frequency; locked notch offsets of -20 MHz (typ, extracted) to +40 MHz (slow corners).
   * - R17
     - One DAC code moved the trap's net conductance by 0.15 mS against a 30 dB window of about 0.3 mS, and
       codes 12 to 31 lay above the oscillation threshold.
     - major
     - Units of 9.5 uA (W/L 4/1) and a pedestal of 7 units, so the deepest-notch code sits near 1 to 5 and the
       threshold near 14 to 24 over the corners.
     - ``make codesweep`` at the four corners (R3). ``make mismatch`` at
       typ (rf over 8 samples): every sample above 30 dB in CI.
   * - R18
     - At slow_cold the calibration at the middle trim finds no growing code (threshold code 29 at trim 4), so
       the trim rule chose its trim from code 31.
     - major
     - The trim rule calibrates at trim 0, where the bank adds the least loss, when the middle trim does not
       lock.
     - ``benches/top.py --corner slow_cold`` (``doc/runs/top_slow_cold.txt``): no lock at trim 4, lock at
       trim 0 with code 5, 53.3 dB transient rejection.
   * - R19
     - S11 at slow_hot was -9.3 dB: the input's real part (fT times Le plus the base coil's loss) sat at 25 to
       57 ohm over the corners.
     - major
     - Le 0.21 nH and Lb 2.16 nH, which centre the real part (31 to 76 ohm) and the reactance.
     - rf at slow_hot: -12.4 dB; at typ -37 dB (extracted). Worst corner in CI (README).
   * - R20
     - The bias block's DAC reference spreads by -5 to +17 % over mismatch (the PTAT core's HBTs and its hv
       PMOS mirror about equally), which moves the threshold code by several codes and can push it past
       code 31 at slow_cold.
     - major
     - None yet. The back-off follows the ratio, so the locked code stays near the deepest notch (every
       sample at typ passes); larger PTAT devices halved the spread in a trial but slowed the start-up.
     - ``make mismatch CORNER=slow_cold``: thresholds 20 to 27 and c_osc up to code 31 in three of 9 runs,
       every run calibrated (36.0 to 45.2 dB). Open as ``search_at_corners``.
   * - R21
     - The extracted core holds the cascode bias resistor's body on a net with capacitors alone, and its
       code lines carry about 200 fF each, against the 9 to 24 fF estimated.
     - minor
     - The benches accept a singular matrix only where gmin stepping completes the operating point. The code
       lines stay on the kit's buffers; the whole calibration runs on the extracted core at every corner in CI.
     - rf at typ with the extracted core: S21 18.0 dB, S11 -37.0 dB, 42.7 dB, NF 2.31 dB, mu 1.017.
