Design review
=============

The plan was reviewed before any circuit existed, by reviewers who worked concrete cases through it. Findings
R1 to R11 came from that round and R12 to R15 from a second reading of the plan. Each row gives the failing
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
     - Judge growth on one detector: a three-stage npn13G2 preamplifier (21 dB at 7.3 GHz), an emitter
       follower, a held sample of the quenched envelope, and a comparison 30 ns after the kick.
     - ``make codesweep`` at trim 3 (``doc/runs/codesweep_typ.txt``): the search finds c_osc = 12 against a
       small-signal threshold code of 11, within one code. ``make mismatch``: the 8 mismatch samples at typical
       find c_osc from 11 to 15 and lock at code 3 or 4 (``doc/runs/mismatch_typ.txt``); their own thresholds,
       and slow_cold and fast_cold, are not run yet.
   * - R2
     - The 30 dB band of the notch is narrower than a trim step, and trimming by the S21 minimum at a fixed
       code misplaces it.
     - blocker
     - Trim by the largest S21(5.8) - S21(7.3) at the calibrated code, in one script (``benches/trim.py``)
       that rf, top and iip3 call.
     - ``make rf``: trim 3, notch 60 MHz above 7.3 GHz, 32.2 dB. ``make codesweep``: 30 dB band of 170 MHz at
       the deepest code. Other corners run in CI.
   * - R3
     - The code budgets contradict each other: too few codes in the 30 dB window, and floor() biases c_cal up.
     - major
     - A pedestal of one unit, c_cal = round((c_osc + p)(1 - k)) - p in fixed point with saturation, k from the
       per-code sweep.
     - ``make codesweep``: deepest-notch code 4 (32.8 dB), small-signal threshold 11, 2 codes with at
       least 30 dB, and a 30 dB band of 175 MHz at the locked code 3. The window holds fewer than the 4 codes
       budgeted, so this stays open; a DAC unit of half the current would double it.
   * - R4
     - The DAC's drains on the pair's emitter node load it at 7.3 GHz, so the pair is not a two-terminal -gm/2.
     - major
     - A 20 um lv NMOS cascode between the DAC array and the pair's emitters.
     - Built. The model's deepest-notch code against the transistors' waits for the model and the drawn core.
   * - R5
     - The emitter follower from the inductive source at B shows negative output resistance, and its input
       conductance turns negative with reactive loads.
     - major
     - 39 ohm in the base and 2 kohm from B to vdd in the buffer; c_cal aimed below the deepest notch.
     - ``benches/blocks/buffer.sp``: mu of the buffer alone at least 1.012, input conductance at B at least
       0.39 mS for 50 ohm, short, open and reactive loads. ``make rf``: mu_min 1.017 at c_cal, c_cal + 1 and
       c_cal + 2. The kick-and-decay run with rfout shorted and opened is not run yet.
   * - R6
     - Tones of -40 dBm put enough 5.8 GHz swing across the pair to cut gneg and the rejection.
     - major
     - Gain to A of 19 dB, tones of -50 dBm in the top bench.
     - ``make top``: 35.1 dB at -50 dBm. ``make reject44``: 33.3 dB at -44 dBm (``doc/runs/reject44_typ.txt``),
       a move of 1.8 dB, more than the 1 dB aimed at; it stays open in ``signoff/pending``. slow_cold is not
       run yet.
   * - R7
     - The top bench as planned runs no trim search.
     - major
     - top is a command bench that runs the same trim script first.
     - ``make top`` chose trim 3. slow_cold and fast_cold run in CI.
   * - R8
     - Long transients of a 7.3 GHz tank with the logic could take CI far past its 30 minute aim.
     - major
     - Transients of the trap use the trapezoidal rule at a 10 ps step (gear at 5 ps took 7.3 minutes per
       calibration and damped the ring by about one code); the planted circuit fault aims at the bias deck.
     - Time of one run at typical: rf 8 min 57 s, top 15 min 13 s, each sharing the machine with about seven
       other runs. The whole CI on a clean clone: 26 min 13 s on 8 cores, within its 30 minute aim.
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
     - selft=0 on npn13G2 instances under 0.2 mA, a one-unit pedestal, a wait of 10 cycles after a two-stage
       reset synchroniser.
     - ``make bias``: start-up 15 ns at typical. top and bias at slow_cold and fast_cold run in CI.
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
     - In ``rtl/cal_sar.sv`` and the detector. ``make codesweep``: the trials at 12 and 16, one and five codes
       above the threshold, read "grows"; those at 8, 10 and 11 read "decays".
   * - R13
     - With a quiet trap the comparator compares equal inputs, so its random offset decides.
     - major
     - A deliberate comparator offset towards "decays" from an unequal PMOS input pair.
     - ``benches/comparator.sp`` without mismatch: 15.5 mV at typical, 15.0 mV at slow_hot, 12.0 mV at
       slow_cold, 17.0 mV at fast_cold. The configuration's own row ``comparator_offset`` holds the offset
       between 5 mV (hold injection with margin) and 40 mV (growth signal of a code above threshold) for 8
       mismatch samples at every corner in each ``signoff run``; ``make offset`` records it
       (``doc/runs/offset.txt``): 8.0 to 28.0 mV. The first sizing failed this check (``doc/failures.md``).
       The kickback on the held node, 20 to 56 mV peak-to-peak in the deck, is still open.
   * - R14
     - A steady input tone during calibration passes the busy check and shifts the locked code without cal_err.
     - major
     - The Ports table states that rfin must be quiet until cal_done; cal_err makes no claim about a steady
       input.
     - ``make tonecal`` at trim 3 (``doc/runs/tonecal_typ_5.8ghz.txt``, ``tonecal_typ_7.3ghz.txt``): tones of
       -70 to -50 dBm at 5.8 or 7.3 GHz from power-up leave every trial unchanged; at -44 dBm the locked code
       stays 3, while a 5.8 GHz tone moves c_osc from 12 to 13. The Ports table allows -50 dBm. Other corners
       are not run.
   * - R15
     - Repeated trials push the lock past 600 ns.
     - major
     - Trials of five cycles (quench, kick, release and two more growth cycles), one repeat in the whole search:
       43 cycles after the reset synchroniser, 45 with a repeated trial and 53 with a repeated wait.
     - ``make top``: lock 425 ns after supply-valid with a quiet input. The logic bench's burst case with its
       600 ns check is not built yet and is listed in ``signoff/pending``.
