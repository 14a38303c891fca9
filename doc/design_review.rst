Design review
=============

The plan was reviewed before any circuit existed, with concrete cases worked through it. Findings
R1 to R11 came from that round and R12 to R15 from a second reading of the plan. R16 to R21 were found while the
corners were closed and the core drawn, and R22 to R25 while the model and the logic's testbench were built, R26 to R38 in a review of the finished design, and R39 to R43 in a review of those repairs. R44 to R49 were found while the second notch was built, R50 to R53 in a review of it, R54 in the documents' account of the simulated top level, and R55 and R56 from
findings S2 and S1 of the review of the strong-signal plan (Design review of the ratnotch plan, Review of the
strong-signal plan). Each row gives the failing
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
       quenched envelope, and a comparison 20 ns after the kick's release. The trial code is applied a cycle
       before the release (R23).
     - The configuration's own rows ``search_error`` (every corner) and ``search_error_mismatch`` (8 samples at
       typ) hold c_osc within one code of the small-signal threshold code in CI's ``signoff run``. ``make
       codesweep CORNER=...`` (``doc/runs/codesweep_*.txt``, schematic): c_osc 19 against 19 at typ, 24 against
       23 at slow_hot, 23 against 22 at slow_cold and 16 against 15 at fast_cold. ``make mismatch
       CORNER=slow_cold`` (``doc/runs/mismatch_slow_cold.txt``) records the samples there. Where the rows
       miss, ``signoff/pending`` says so with the figures.
   * - R2
     - The 30 dB band of the notch is narrower than a trim step, and trimming by the S21 minimum at a fixed
       code misplaces it.
     - blocker
     - Trim by the largest S21(5.8) - S21(7.3) at the calibrated code, in one script (``benches/trim.py``)
       that rf, top and iip3 call. Trim branches resized to binary steps (R16).
     - ``make codesweep`` at the four corners: 30 dB band at the locked code 215 MHz (typ), 245 MHz (slow_hot),
       245 MHz (slow_cold) and 165 MHz (fast_cold), against trim steps of 101 to 146 MHz.
   * - R3
     - The code budgets contradict each other: too few codes in the 30 dB window, and floor() biases c_cal up.
     - major
     - A DAC unit of 9.5 uA with a pedestal of 6 units (R24), c_cal = round((c_osc + p)(1 - k)) - p in fixed
       point with saturation, k = 0.64 from the per-code sweep (R17).
     - ``make codesweep``: codes with at least 30 dB at the chosen trim are 8 (typ), 11 (slow_hot), 11
       (slow_cold) and 5 (fast_cold), and the locked code is the deepest-notch code at typ, slow_hot and
       fast_cold (3, 5 and 2) and one below it at slow_cold (4 against 5). The model bench prints the codes in the
       window and the rejection left when the threshold moves by one code either way at every corner, held by
       the own rows ``notch_window`` and ``model_residual`` in CI.
   * - R4
     - The DAC's drains on the pair's emitter node load it at 7.3 GHz, so the pair is not a two-terminal -gm/2.
     - major
     - A 20 um lv NMOS cascode between the DAC array and the pair's emitters; the model takes the pair's
       conductance and capacitance at every code from a deck of the extracted cell.
     - ``signoff sim ... model`` at each corner with the extracted core: the model's rejection at its own trim
       and code agrees with the transistors within 0.005 dB, and its deepest-notch code is 3, 4, 5 and 1 at
       typ, slow_hot, slow_cold and fast_cold, where the schematic code sweep gives 4, 5, 6 and 2.
   * - R5
     - The emitter follower from the inductive source at B shows negative output resistance, and its input
       conductance turns negative with reactive loads.
     - major
     - 39 ohm in the base and 2 kohm from B to vdd in the buffer; c_cal aimed below the deepest notch.
     - ``benches/blocks/buffer.sp``: input conductance at B at least 0.36 mS for every load at the crossings.
       rf in CI: mu_min 1.012 or more at c_cal, c_cal + 1 and c_cal + 2 at every corner. ``make loadkick``
       (``doc/runs/loadkick.txt``): the kick at c_cal decays by 40 dB in 3.08 to 3.57 ns with rfout at 50 ohm,
       shorted and open at all four corners.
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
       calibrates again at the chosen trim; the run pauses at lock and starts its tones 60 ns later, so
       that the verify kick has 100 ns to ring down.
     - CI's ``signoff run``: top at every corner (README).
   * - R8
     - Long transients of a 7.3 GHz tank with the logic could take CI far past its 30 minute aim.
     - major
     - Trapezoidal rule at a 10 ps step; top runs one calibration transient fewer than before; the circuit
       faults aim at the bias deck and the drawn core's LVS.
     - CI on a clean clone with nothing else running: 32 min 46 s, 30 min 30 s and 33 min 56 s as the changes
       below went in (the last on a slower hour of the host; README, ``signoff/pending``), past the aim. Calibration
       transients run at reltol 1e-3 (same trials in ten runs against 1e-4) and pause at lock, the trim rule
       calibrates first at trim 3, the top bench starts its tones 60 ns after lock, the model's pair and level
       decks run four at once, and the two configurations run at once. The top bench's whole run stays at
       1e-4, which its tones need, and with the two rf calibrations before it sets the critical path.
   * - R9
     - A burst during one trial, or a comparator stuck high, gives a wrong code with cal_err low, and a step
       down from 0 wraps to 31.
     - minor
     - The comparator must read "decays" at the end of the wait and of every quench; one repeat in the whole
       search, a second busy reading ends it with cal_err; saturating arithmetic.
     - ``make rtlbench`` and the rtl bench in CI (``rtl/tb/``): stuck high, stuck low, bursts over one and two
       quench readings and over a decision, no growing code, verify kicks that grow at codes 0, 2 and 6, all
       43 cases pass. The planted fault ``tests/faults/cal_sar_verify_wrap.patch`` (the step down wraps at code
       0) is caught by it.
   * - R10
     - With no pedestal the pair carries no current in reset, where the HBT self-heating network stalls cold;
       a wait of 80 ns ends at the start-up limit.
     - minor
     - selft=0 on npn13G2 instances under 0.2 mA, a pedestal (now 6 units), a wait of 10 cycles after a two-stage
       reset synchroniser.
     - Bias start-up 26.0 ns at typical and 38.6 ns at slow_cold (CI's signoff run of e4fa8b3); 38.4 ns at the
       slow and cold crossing (``make crossings``, schematic). top and bias at every corner run in CI.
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
     - In ``rtl/cal_sar.sv`` and the detector. ``make codesweep`` at typ: the trials at 24, 20 and 19 read "grows"
       and those at 16 and 18 "decays", against a small-signal threshold of 19.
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
     - The Ports table limits rfin to -56 dBm until cal_done; cal_err makes no claim about a steady input.
     - ``make tonecal`` on the present design (``doc/runs/tonecal_*.txt``, schematic): -56 dBm leaves every
       trial unchanged at fast_cold (5.8 GHz) and slow_hot (7.3 GHz), and -50 dBm does at typ and slow_cold
       and for the other tone at slow_hot and fast_cold. At slow_hot -50 dBm at 7.3 GHz moves the code from 5
       to 4 with cal_err low; at fast_cold -50 dBm at 5.8 GHz makes every trial read "decays" and ends in
       cal_err at code 31 (the tone lifts the envelope and compresses the growth, ``doc/failures.md``).
   * - R15
     - Repeated trials push the lock past 600 ns.
     - major
     - Trials of six cycles (quench, kick, arm, release and two growth cycles), one repeat in the whole search.
     - The logic bench: 485 ns after supply-valid with a quiet trap, 565 ns with one repeated trial and 585 ns
       with a repeated wait, each checked against 600 ns. top in CI: 485 ns at every corner.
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
     - Units of 9.5 uA (W/L 4/1) and a pedestal of 7 units (now 6, R24), so the deepest-notch code sits near 1 to 5 and the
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
     - ``make mismatch CORNER=slow_cold`` (``doc/runs/mismatch_slow_cold.txt``, extracted qcell, 6-unit
       pedestal): thresholds 21 to 28, c_osc 0 to 2 codes above them, no sample at code 31, 38.3 to 52.8 dB.
   * - R21
     - The extracted core holds the cascode bias resistor's body on a net with capacitors alone, and its
       code lines carry about 200 fF each, against the 9 to 24 fF estimated.
     - minor
     - The benches accept a singular matrix only where gmin stepping completes the operating point. The code
       lines stay on the kit's buffers; the whole calibration runs on the extracted core at every corner in CI.
     - rf at typ with the extracted core: S21 18.0 dB, S11 -37.0 dB, 42.7 dB, NF 2.31 dB, mu 1.017.
   * - R22
     - A burst from a trial's kick through the next quench reading turns that trial's verdict, and the search
       kept the wrong verdict while it repeated the quench: the logic bench's case locked at code 1 against 3
       with cal_err low.
     - major
     - The verdict is held until the quench reading after it and dropped when that reading is busy, so the
       trial runs again.
     - The logic bench's case ``burst_over_decision``: lock at code 3.
   * - R23
     - The trial code reached the DAC at the kick's release, and the tail current is 16 to 26 % of its step 1 ns
       later, so the ring died before the trap grew and c_osc came 3 to 4 codes above the threshold at
       slow_cold.
     - major
     - An arm cycle: the kick stays on for a cycle with the trial code applied.
     - ``make codesweep CORNER=slow_cold``: c_osc 26 against a threshold of 25 at the time (27 against 24
       before); on the present design 23 against 22. The lock
       moves to 485 ns.
   * - R24
     - With 7 pedestal units the window at fast_cold held codes 0 to 2 only, cut at code 0.
     - major
     - A pedestal of 6 units; the model showed every threshold one code higher and 4 codes at fast_cold.
     - ``make codesweep CORNER=fast_cold``: codes 0 to 4 with at least 30 dB on the present design. ``make mismatch
       CORNER=slow_cold`` shows the thresholds that the one unit less moves towards code 31.
   * - R25
     - In ngspice 45 an npn13G2 with selft=0 takes the temperature rise of the self-heating HBT evaluated before
       it, so the schematic pair runs about 8 K warm and the LNA's mirror reference too.
     - minor
     - The model's block decks put the bias cell last. The extracted pair has lost selft=0 and heats itself,
       so sign-off's figures do not carry it; the schematic figures of the hand-run benches do.
     - The model against the transistors: within 0.005 dB with the extracted core, 0.7 to 1.5 dB on the
       schematic, 0.1 dB with the schematic pair at 8.3 K in a scratch copy.
   * - R26
     - rf and the model divided the input noise by 4kTR at the corner's own temperature, so the noise figure
       was referred to a source at 85 C or -20 C (slow_hot read 3.21 dB, about 3.7 dB against 290 K).
     - major
     - F = 1 + (F_T - 1) T / 290 in ``measure.noise_figure_db`` and in the model.
     - Tests of a known factor at 358 K and 253 K. CI's ``signoff run`` of 7dbcbf6, extracted qcell: 2.41, 3.46,
       2.64 and 1.73 dB at typ, slow_hot, slow_cold and fast_cold. The model agrees within 0.01 dB.
   * - R27
     - a, b, rfin and rfout carried no wire load, the bias lines were counted twice, and the slow corners already
       took trim 0. With 5 fF more across a-b the best code gave 33.5 to 34 dB, with 10 fF 27 to 28 dB.
     - major
     - Pads, the kit's ESD diodes and routing on the RF nodes, each bias line loaded once, CN 11.37 um and a bank
       of about 135 MHz per step. The slow corners now take trim 1.
     - ``make centring`` (``doc/runs/centring.txt``, schematic, made before the DAC changes of R31): 32.9 to
       36.6 dB with 5 fF added or taken off at every corner.
   * - R28
     - The mirror's 10 kohm feed drop was cancelled at one beta only. Q1 ran 2.40 mA at slow_hot and 5.92 mA at
       fast_cold.
     - major
     - The reference takes its base current through a resistor whose drop tracks the feed's, at 140 uA.
     - LNA block deck with the present bias block: Q1 at 28.7, 28.6, 28.9 and 28.0 times its reference (4.03,
       4.18, 3.03 and 3.73 mA at typ, slow_hot, slow_cold and fast_cold), within 1.6 % of the middle.
   * - R29
     - mu from the ports read 1.017 even at code 25, where the trap oscillates. It cannot see the trap's loop.
     - major
     - The configuration's own row ``trap_margin``: the least net conductance across a-b at c_cal + 2 from 5 to
       9 GHz.
     - CI's ``signoff run`` of 7dbcbf6: 0.506, 0.419, 0.447 and 0.498 mS at typ, slow_hot, slow_cold and
       fast_cold.
   * - R30
     - The comparator clocked at 100 MHz after lock (harmonics 58 and 73 are 5.8 and 7.3 GHz), and vdd_lv drew
       1.49 mA after lock.
     - major
     - A kit clock gate (sg13g2_lgcp_1) with its enable from the logic, and the detector's third stage and
       followers off after lock. The second stage stays on, so that the notch does not move.
     - top in CI's ``signoff run`` of 7dbcbf6: no clk_cmp edge and no code change after lock at any corner;
       vdd_lv 0.817, 0.797, 0.605 and 0.813 mA after lock at typ, slow_hot, slow_cold and fast_cold; 46.9 dB
       and 12.0 mW at typ.
   * - R31
     - A DAC reference 16 % low left no growing code at slow_cold, and the DAC lost 19 % of its ratio there.
     - major
     - The reference is four array units under a cascode replica, the cascode diode is 6 um long and the DAC line
       36 uA. The PTAT core's Q1 runs eight times Q2's current, so its delta-Vbe is VT ln 64 and the kit's
       per-instance HBT area error weighs half as much (the sigma of the DAC step falls from 8.3 to 4.6 to
       5.3 %).
     - ``make headroom`` (``doc/runs/headroom.txt``, 60 samples of the qcell deck with the bias block and the
       model's threshold, four corners): with the reference 3 sigma low the threshold reaches code 26.9 at worst
       (slow_hot), 4.1 codes below code 31, and the model keeps 5 codes of 30 dB at fast_cold. ``make mismatch``
       at slow_hot and fast_cold on the one-trap design (extracted qcell): every row met, 39.8 to 53.2 dB and
       36.8 to 45.9 dB over the samples, thresholds at codes 20 to 24 and 13 to 16. The records in ``doc/runs/``
       are now of the two-trap design (``mismatch_slow_hot.txt`` and ``mismatch_fast_cold.txt``): every row met,
       thresholds at codes 22 to 25 and 15 to 17.
   * - R32
     - The logic bench read PEDESTAL and KEEP_Q8 from the design, and its trap had no lag, so a late trial code
       passed.
     - major
     - The bench keeps its own constants and its trap lags the code by the extracted DAC's step.
     - ``tests/test_rtl.py`` applies five slips (KEEP_Q8 97, pedestal 4, code at release, cal_done low on
       cal_err, track open after lock): all caught, no listed miss.
   * - R33
     - The reset test's window ended before grows was read, and unreset registers passed.
     - minor
     - Every register is checked for unknowns through lock, and a reset in mid-search must relock at the same
       code (own row ``logic_reset_relock``).
     - Both unreset registers as slips: 202 and 2510 unknown bits. The design: 0 unknowns, 0 wrong locks.
   * - R34
     - The flow's check types and unannotated drivers went unread, and the 0.5 ns input delay on grows had no
       source.
     - minor
     - They count into ``flow.violations``. The delay is 0.40 ns from the comparator's fastest decision.
     - The flow bench in CI's ``signoff run`` of 7dbcbf6: 0 violations, setup 4.672 ns, hold 0.130 ns.
   * - R35
     - The whole tail passed one Via2 cut and a 0.3 um Metal3 trunk.
     - major
     - Four Via2 cuts at the emitters, five and six at the cascode, 0.7 to 1 um metal, sized for 0.7 mA at half
       the kit's 105 C rating, cited in the layout script.
     - ``signoff run signoff/qcell.toml``: DRC and LVS clean.
   * - R36
     - A swapped "4 3" pair in the DAC map passed LVS and moved bit 3's centroid 0.6 um. The reference sat 85 um
       away.
     - minor
     - The layout script stops on an off-centre bit. The reference is four units inside the ring.
     - ``tests/test_layout_guard.py``: the swap stops the build at -0.58 um.
   * - R37
     - The schematic pair had selft=0 and the extracted pair heated itself.
     - minor
     - Both at the kit's default self-heating.
     - The model against the transistors at typ with the schematic qcell: 0.21 dB (0.7 to 1.5 dB before). rf at
       typ, schematic against extracted: same trim, code and c_osc, 39.9 against 42.3 dB (notch 10 MHz apart,
       layout capacitance).
   * - R38
     - The model stamped each block's measured matrix, so its agreement compared the transistors with
       themselves.
     - major
     - The tank is fitted as its coil, C and G per trim, the pair as G and C per code, with shunts at a and b.
       The matrices stay as the reference figure ``model.ir_network_db``.
     - The model bench in CI's ``signoff run`` of 7dbcbf6: error 0.27, 0.47, 2.10 and 0.28 dB at typ,
       slow_hot, slow_cold (61 dB notch) and fast_cold.
   * - R39
     - When no trial grew, the search locked with cal_err at code 31, where every corner's trap oscillates on
       the LNA's output (the fast_cold model gives -1.10 mS net at 6.7 GHz). A -50 dBm tone at fast_cold already
       ended a search that way. A growing verify stepped down one code, which may still ring.
     - major
     - Every error path (no growing code, a busy wait twice, two busy quenches, a growing verify) holds SAFE_CODE
       = 0 on both traps with cal_err high. Code 0 keeps only the pedestal on, far below every threshold.
     - The logic bench (48 cases, 0 failures) expects the safe code on each path. The deliberate-bug patch that
       puts code 31 back is caught with 2 failures (no_growing_code, stuck_low) and is a planted fault of
       ``signoff/ratnotch.toml``. The own row ``safe_code_margin`` prints both traps' least conductance at code
       0 in rf: 0.834 to 0.893 mS over the corners (held code, schematic qcell).
   * - R40
     - The comparator's clock was gated after lock, but the bench clock still ran the logic's whole clock tree at
       100 MHz, whose 58th and 73rd harmonics are 5.8 and 7.3 GHz.
     - major
     - The logic registers ``logic_clk_en`` low on the lock edge, and a kit sg13g2_lgcp_1 gates its clock. A kit
       sg13g2_nand2b_1 holds the gate open while rst_n is low (R45), so a reset restarts the search.
     - top counts rising edges of the gated clock after cal_done (own row ``logic_clock_after_lock``): 0 at every
       corner in CI's run of 850c4b2 (extracted qcell). The logic bench models the gate and checks no
       clock edge after lock and a relock after a reset in either clock phase. The patches that leave the
       clock free or its enable unreset are caught (47 failures; 5 wrong relocks and 92 unknowns).
   * - R41
     - The layout script claimed four cuts on every via of the tail path, but each collector strip had one Via1
       and one Via2 and each row tapped its trunk with one Via2.
     - minor
     - 2 by 2 Via1 and Via2 cuts on both collectors and 2 by 2 Via2 taps on every row's vss, vdd_lv and dac
       trunks, sized from the kit's 0.4 mA per cut halved for 125 C (0.175 mA per cut at a 0.7 mA tail).
     - ``signoff run signoff/qcell.toml``: SIGNOFF PASS, DRC clean, LVS 139 devices matched. The qcell bench's
       figures are unchanged at all four corners, and the extracted wiring grew by 2.8 fF. The LVS fault is
       still caught.
   * - R42
     - Two comments disagreed with operating points: the detector's sink (about 6 uA stated) and the bias
       block's start-up pull-down (about 1 uA stated).
     - minor
     - Both comments give measured figures.
     - Operating points at the four corners, schematic: the sink draws 1.09 uA at typ (0.80 to 1.33 uA), the
       pull-down 1.81 uA at typ (0.98 to 3.25 uA). The sink draws five times the third stage's base current at
       fast_cold, which is recorded in ``doc/failures.md`` and not changed.
   * - R43
     - The model entered its blocks as measured matrices and fitted the trap at 7.3 GHz, so its agreement with
       the transistors checked little more than that fit.
     - major
     - The model covers the whole chain (LNA, trap 1, stage 2, trap 2, buffer) in both modes, measures each tank
       through the core's own drivers, and predicts both traps' thresholds, the notch frequencies and the bands.
       A new own row, ``model_band``, holds the model's wide-mode 30 dB band within 15 % of the transistors'.
     - Model bench at the four corners (extracted qcell): rejection within 0.30 to 1.59 dB, both thresholds
       within 0.12 code of the transistors' code sweeps, noise figure within 0.01 dB, the wide band's lower
       edge within 1.4 MHz; ``model_band`` 0.10 % at typ.
   * - R44
     - With both banks on one set of trim drivers, the switches' gate capacitance put 0.38 V of trap 1's 7.3 GHz
       swing on each trim line, which carried it into trap 2 and bypassed its notch (rejection stopped at 40 dB).
     - major
     - Trap 2's bank has its own three drivers from the trim pins.
     - Rejection at 7.3 GHz rose to 77 dB at typ (held code 3, trim 3, schematic).
   * - R45
     - With the logic's enable alone on its clock gate, nothing locked: d_cosim starts the enable low and the
       logic raises it only on a clock edge that the closed gate never passes.
     - blocker
     - The gate is held open while rst_n is low.
     - rf at typ locks at code 3 in deep and code 4 in wide mode (``doc/runs/rf_typ_modes.txt``); top at typ
       locks 485.3 ns after supply-valid.
   * - R46
     - Above the notches the rejection stays over 30 dB to 8.8 GHz and beyond at every corner, because the
       stages' loads roll the gain off, so the 30 dB band has no upper edge and the wide-mode row read nothing.
     - minor
     - Every band is taken within 7.3 GHz plus or minus 1 GHz (the rf bench's notch sweep), and a side that runs
       past the window stops at its end. The lower edge, printed beside the width, is the band's real limit.
     - rf prints the band and both edges in each mode; the lower edge of the wide mode's 30 dB band is 6.92 to
       7.01 GHz over the corners (held codes, schematic), so the image keeps at least 290 MHz of margin below it.
   * - R47
     - The planted tank fault (largest trim branch drawn as its neighbour) no longer moves a row, because the
       two notches add: model_residual 44.6 dB at fast_cold with the patch.
     - minor
     - It stays as a listed miss in ``signoff/pending``. A branch whose switch gate is left on vss is the circuit
       fault that moves the model's figure.
     - The new fault at fast_cold on a patched copy (``signoff sim ... model --corner fast_cold``, extracted
       qcell): the trim rule falls back to trim 3, model_residual 23.7 dB and notch_window 0, so it is caught.
   * - R48
     - The second stage compresses before the LNA: IIP3 -23.0 dBm at typ against -12.93 dBm with one trap.
     - major
     - Open. Three attempts with more current or degeneration gave at most -20.9 dBm (``doc/failures.md``).
     - Stretch row ``iip3`` in CI's run of 850c4b2: -22.93 dBm at typ, listed in ``signoff/pending``.
   * - R49
     - The tester's trim rule calibrated at the middle trim, held that code and calibrated again at the chosen
       trim, so every bench whose trim was not the middle one paid a second calibration transient.
     - minor
     - The trim is read off S21 at code 0 (which cannot ring) across the eight trims, then one calibration runs.
     - ``make trimrule`` on the one-trap design: the same trims as the earlier rule at the four corners and in
       the 16 mismatch samples at slow_hot and fast_cold (``doc/runs/trimrule.txt``).
   * - R50
     - The wide mode barely widens the band. Against the deep mode it moves the 30 dB band's lower edge by 18 to
       20 MHz and the 40 dB edge by 37 to 41 MHz, and costs 27 to 38 dB at 7.3 GHz. The deep mode already holds
       30 dB from 6.94 to 7.03 GHz past 8.3 GHz, so the row ``band_wide`` would pass with the pin dead.
     - major
     - Above the image the stages' own roll-off holds 30 dB past 8.3 GHz, so moving trap 2 up spent the offset
       where nothing was missing. Trap 2's offset branch (7 um, on in wide mode only) now moves it below the deep
       mode's 30 dB edge, and trap 1's (1.5 um, on in deep mode) lifts it a little, so the notches still sit either
       side of the image. Trap 1's CN (11.35 um) and trap 2's (11.41 um) keep both deep notches together and every
       corner's trim. Trap 1 barely moves, so the search found the same code in both modes; it now runs in the
       deep state whatever the pin holds (R55).
     - rf in CI's run of 63744f5 (extracted qcell): the wide mode's 30 dB band starts at 6.785, 6.705, 6.714 and
       6.826 GHz against 7.000, 6.931, 6.942 and 7.025 GHz in deep mode (typ, slow_hot, slow_cold, fast_cold), with
       59.0 to 75.1 dB at 7.3 GHz (49.5 to 52.2 dB before), the same trims and the same code in both modes. Its
       40 dB band is 900 MHz (fast_cold) and more. ``band_wide`` still passes with the pin dead.
   * - R51
     - rf judged trap 2 at trap 1's code, not at the code the logic drives onto it, so a slip in the logic's
       offsets would pass every rf row (an offset of 14 in wide mode puts trap 2 at -0.089 mS at typ).
     - major
     - rf reads trap 2's code pins from each calibration transient and takes trap 2's S-parameters, bands,
       margin at its code + 2 and ring-down at that code, in both modes (the worse of the two is the figure).
     - rf in CI's run of 850c4b2: trap 2 at 3, 5, 5 and 2 in deep and 4, 6, 6 and 3 in wide mode, its margin at
       least 0.231 mS (slow_cold).
   * - R52
     - The least mu from 0.1 to 20 GHz sits at the 0.1 GHz end at every corner (1.012 to 1.023), set by the DC
       blocks, so it does not move with code or mode. The minima in the RF band are 2.2 to 4.5.
     - minor
     - The locked row keeps its definition. rf prints ``mu_min_rf`` (1 to 20 GHz) beside it.
     - rf in CI's run of 850c4b2: ``mu_min_rf`` 1.81 (fast_cold) to 2.10 (slow_cold).
   * - R53
     - At fast_cold stage 2 compresses from about -37 dBm at the input (rfout 77 mV against 133 mV linear at
       -30 dBm). No row covers compression.
     - minor
     - Recorded with the IIP3 row in ``signoff/pending``.
     - Held-code transient at fast_cold, trim 6, code 2, schematic qcell.
   * - R54
     - Under d_cosim's default 1 ns delay the hold keeps the comparator's kickback and fast_cold ends in cal_err;
       a clock started after rst_n never resets the logic.
     - minor
     - The datasheet and Ports tables state both.
     - None; documents only.
   * - R55
     - The search ran in the mode that the wide pin held, so a pin changed after lock left a code searched in the
       other mode, and each mode needed a calibration of its own. A mode line that the logic registered would not
       follow a later change at all, since the logic's clock stops at lock.
     - major
     - A kit AND gate drives the banks' mode lines from the pin and cal_done, so the search always runs in the
       deep state and the pin takes effect from cal_done on, at any time after lock. Trap 2's code is the same in
       both modes (both offsets 0), so a change needs no new code.
     - The logic bench's case ``wide_toggling``: the pin toggling every 3.3 ns through the search and the idle
       after lock moves no trial (lock at 485.0 ns, as the undisturbed search) and no output. top at typ raises
       the pin after the deep tones in the same run (own row ``mode_change_ring_down``): in CI's run of
       44a24d0 (extracted qcell), 72.7 dB deep and 58.1 dB wide, both traps 40 dB down 3.60 ns after the change, and no code pin moved. Not built: an
       own row on the extent of the wide band below 7.3 GHz, which the pin moves (R50).
   * - R56
     - The locked rows need about 17 calibration transients, but every rf run calibrated once per mode and top
       at typ made two whole runs. CI of 8d110c5 took 8750 s and 966 minutes of CPU on 8 cores, past the 120
       minute limit.
     - major
     - One calibration per bench run: rf takes both modes' figures at one code, and top at typ changes the mode
       within its one run. A 20 ps step limit took 0.63 to 0.79 of the CPU but moved a trial in one mismatch
       sample, so it is left out (``make steplimit``, ``doc/runs/steplimit_20ps.txt``). top's search stays at
       the tones' reltol, since ngspice takes no changed reltol on resume. The sweeps' pools take their size
       from ``nproc``.
     - CI of 44a24d0 on 8 cores: 5382 s and 571 minutes of CPU (966 minutes on 8d110c5 on the same machine),
       38 of 38 spec items met. Past the 30 minute aim and the 250 minute CPU budget (``signoff/pending``).
       Not run: CI pinned to two cores.
