# Design failures

Each entry is a failure met while building the first cut, its cause and its fix.

## Bias stuck near zero current
The first start-up circuit sensed the PTAT core's base node with an hv NMOS against a weak pull-up. It released
at about 0.56 V on that node and left the core in its zero-current state, with ib_lna near zero.
The start-up now senses a quarter-size PMOS copy of the core current against a pull-down of about 1 uA, so the
kick stays on until the core really conducts.

## Slow bias start-up
Start-up took 87 ns against the specification's 80 ns. The core mirror's gate carried about 2.5 pF of hv PMOS
gate plus a 150 fF capacitor, which the 20 uA core charged with a time constant near 25 ns.
PMOS of L = 0.5 um with a quarter of the gate area and no extra capacitor bring it to 15 ns at typ.

## Buffer unstable on its own
The first emitter follower had mu of -0.13. Its input from b is nearly lossless (|S11| near 1) while S12 S21 is
not zero, the inductive-source follower case of review finding R5.
A 39 ohm base resistor and a 2 kohm resistor from b to vdd give mu of at least 1.01 and a positive input
conductance at b for a 50 ohm, shorted, open and reactive load.

## Buffer current fell when it should have risen
Shrinking the reference diode's emitter resistor to raise the sink current dropped it to 1.2 mA, because a
larger degeneration in the reference raises the sink's Vbe. A 1.7 kohm reference resistor gives 3.0 mA.

## Detector preamplifier short of gain
Two AC-coupled npn13G2 pairs gave 13.6 dB at 7.3 GHz. The input coupling lost 4.8 dB into about 17 fF of base
capacitance with Miller, and each stage gave about 10 dB into its load capacitance. A third stage was added.

## Envelope rise compressed
The envelope rose only about 38 mV for 20 mV across the trap, even at the intended gain, because the last
preamplifier stage ran out of swing (0.25 V of tail current times load against about 0.2 V needed). Stage 3
now takes 0.6 mA into 450 to 550 ohm loads. A larger follower discharge current did not help, since the
preamplifier and not the follower was the limit.

## Comparator threshold read through its own kickback
A first check of the deliberate offset stepped the input 1 mV either side of it, and failed at every corner.
Kickback from the latch onto the high-impedance input (10 kohm with 294 fF, about 3 ns) had not recovered by
the next clock edge, so the real difference was about 5 mV larger than applied. The offset is now taken from a
slow ramp; the kickback itself is still open (see the review table).

## Passive trap with negative conductance
An early trap bench showed a false series resonance and negative conductance between 6.9 and 9 GHz. Its two
copies of the circuit shared their trim and code nets behind one 200 ohm resistor each, so the 1 A AC drive
into the first copy coupled through the switch gates into the second. Each copy now has its own resistors.

## First notch at 8.8 GHz
The trim branches and the pair brought less capacitance than estimated. CN grew from about 125 fF to 200 fF
and the trim capacitors were scaled for about 115 MHz per step.

## No code grew with a 6.7 uA DAC unit
With the trap loaded by the LNA's output network, the loss to cancel is about twice the trap's own. The unit
was raised to 19.5 uA (W/L 8/1 with 2 um switches and a 20 um cascode, to keep them saturated).

## Numerical damping moved the calibrated code
Calibration transients with gear integration at a 5 ps step took 7.3 minutes and locked one code higher than
with the trapezoidal rule. Gear damps a 7.3 GHz ring by roughly one DAC step at that step size, which the
search reads as trap loss. Transients of the trap now use the trapezoidal rule at a 10 ps step, which gave the
same code at 5 ps and 10 ps and takes 3.3 minutes.

## Two-point AC sweeps returned one point
`ac lin 2 5.8e9 7.3e9` (and the same `sp`) gave only the first frequency in ngspice 45. The sweeps now take
three points, 5.8, 7.3 and 8.8 GHz, and use the first two.

## vlnggen took no Verilator options
`ngspice vlnggen --top-module ...` failed because ngspice reads the option as its own. The two SystemVerilog
files are joined into one `.v` file under build/, whose name also names the library.

## Comparator offset spread with mismatch
The deliberate offset was first checked with the kit's mismatch sections at every corner, 8 seeds each (the
check that is now the row `comparator_offset`). With a 2u x 0.3u input pair and latch and reset devices at
0.13 um, the offset ran from 8.5 mV (slow_cold) to 47 mV (fast_cold, seed 4), above the 40 mV at which a code
just above threshold may no longer read "grows". Switching mismatch off one group at a time showed the pair, the latch and the reset switches each
adding several millivolts. The pair went to 4u x 0.6u and 3.2u x 0.6u (same W/L, so the same current) and the
latch and reset devices to 0.26 um length at twice the width. The larger input pair also kicks the held node
harder, which pulls the nominal offset from 23.5 mV down to about 15 mV at typical.

## Comparator offset deck read the wrong crossing
The first offset check clipped every offset below 15 mV, where its ramp began, and one sample read -10.5 mV:
the latch started high from its operating point and that start was taken for the first crossing. The ramp
now starts at -10 mV, the crossing is taken after the first decision, and the delay check uses 10 mV of
overdrive, outside the latch's own kickback.

## Two codes in the notch's window
The first DAC (19 uA units, one pedestal unit) gave only codes 3 and 4 with 30 dB at typical, and one of the
eight mismatch samples at typical locked at 29.4 dB. A sweep with the code and trim held showed two causes.
A code moved the trap's net conductance by 0.15 mS against a 30 dB window of about 0.3 mS, and codes 12 to 31
lay above the oscillation threshold and were never used. The trim steps were uneven (110, 155 and 127 MHz
around trim 3), because the branches' off-state capacitance and the MIM perimeter made the three branches
1 : 2.24 : 4.76 instead of binary, so at some corners and samples the notch sat 80 MHz off. The unit is now
9.5 uA (W/L 4/1) with a pedestal of 7 units, which puts the deepest-notch code near 1 to 5 and the threshold
near 14 to 23 over the corners, and the branches were resized to 1 : 2.00 : 4.02 with steps of 104 to 143 MHz.
The trim covers the notch from slow_hot (trim 0.2 from 7.3 GHz) to fast_cold (trim 6.5).

## Input match at slow_hot
S11 at slow_hot was -9.3 dB. The input's real part is about fT times Le plus the base coil's loss, and it ran
from 25 ohm at slow_hot to 57 ohm at fast_cold around 38 ohm at typical, so the match sat low on every corner.
Le went from 0.15 to 0.21 nH, which centres the real part (31 ohm at slow_hot, 49 at typical, 76 at fast_cold
in the LNA's block bench), and Lb from 2.2 to 2.16 nH to centre the reactance. The gain to node a drops by
about 2 dB.

## No growing code at the middle trim at slow_cold
With the finer DAC, the calibration that the trim rule runs first, at the middle trim 4, found no growing code
at slow_cold (small-signal threshold code 29 there, against 23 at trim 0), ended at code 31 with cal_err, and
the rule then chose its trim from a wrong code. The bank's switches add loss at the upper trims, so a slow
part needs more current there. The trim rule now calibrates at trim 0, the trim with the least loss, whenever
the middle trim does not lock. At slow_cold the top bench then locks at trim 0 with code 5.

## Block deck transients stopped under gear
The notch block deck stopped with "timestep too small" at the kick's release at two crossings, and gear also
damped the trap's ring. Its transients now use the trapezoidal rule, as the calibration benches do.

## Singular matrix with the extracted core
The rf bench failed at typical once qcell was extracted: its trap sweep logged "singular matrix" in an
operating point. The extracted netlist holds the cascode bias resistor's body on a net with capacitors alone,
which the first Newton step cannot solve, and gmin stepping then completed the point. The benches' log check
now accepts a singular matrix only where gmin stepping completes that operating point, and still voids the
run otherwise.

## First drawings of the core
The pair's legs were first drawn in the wrong place because a loop variable in the layout script overwrote
the pair's offset, and Magic's extraction of that layout did not finish. KLayout's deck then found p+ implant
areas and spacings too small at the substrate taps and between the pair's rings, which moved apart by 0.1 um,
and LVS found the MIM decoupling capacitor's top plate open, because its via was drawn at the cut size rather
than with Magic's enclosure.

## A fourth detector stage tripped the busy check
A fourth preamplifier stage brought the search within one code at typical on the schematic core, but at
fast_cold the kick's ring reached the envelope at 70 mV as the quench check was decided, and one mismatch
sample read "grows" twice and raised cal_err at every trim. The detector is back to three stages. The
comparator's clock edge also kicked the held node by about 25 mV before release, which the 0.5 um hold switch
did not settle; the switch is now 1 um.

## A burst over a trial's decision locked a wrong code
The logic bench's case burst_over_decision (a burst from the first trial's kick through the next quench
reading, threshold 20) locked at code 1 with cal_err low, against code 3. The search stored the trial's
verdict in the quench cycle and only then read the quench as busy, so the repeat kept the wrong verdict. The
verdict is now held until the quench reading after it and dropped on a busy one, and the trial runs again. A
repeated trial then costs seven cycles instead of two, and the bench's burst cases lock 495 ns after
supply-valid.

## The search found c_osc codes above the threshold
With mismatch at slow_cold the search found c_osc 3 to 4 codes above the small-signal threshold in every
sample, and three samples ended at code 31. The logic set the trial code at the same clock edge that released
the kick, and the DAC's tail current reaches only 16 to 26 % of its step 1 ns later, so the kick's ring of
about 2 mV decayed before the trap could grow. A trial now holds the kick for one more cycle (arm) with the
trial code already applied. At slow_cold and trim 0 the nominal search then finds c_osc 25 against 27 before
and a threshold of 24, and the lock moves from 425 to 485 ns after supply-valid.

## The trial table read each verdict a cycle early
After the arm cycle the benches' table of trials read each trial's verdict one cycle before the logic latched
it, and at slow_cold it reported no growing code (c_osc 32) for a search that locked at code 4. A trial's code
now appears four cycles before its verdict (arm, release and two of growth), and the benches read it there.

## Three codes in the window at fast_cold
With a pedestal of 7 units the window of codes with at least 30 dB at fast_cold was codes 0 to 2, cut at code
0. The model at every corner showed that a pedestal of 6 units moves every threshold up by about one code
(22.3 to 23.3 at slow_cold) and gives 4 codes at fast_cold, 6 at typ and 9 at the slow corners. The pedestal
is now 6 units (one unit of the array is a dummy), and PEDESTAL in the logic follows.

## A selft=0 HBT took another device's self-heating
ngspice 45 evaluates the netlist from the last line to the first, and an npn13G2 with selft=0 takes on the
temperature rise of the self-heating HBT evaluated just before it. Two devices show it: a diode at 20 uA
reads 0.745 V or 0.698 V depending on the order of the lines. In the schematic core the pair inherits about
8 K from the buffer's follower, so its negative conductance reads about 3 % low, and the LNA's mirror
reference is warmed as well (Q1 at 3.88 mA against 4.12 mA). The model's block decks put the bias cell last to
avoid it. The extracted qcell has lost selft=0 on the pair, so in signoff the pair heats itself and inherits
nothing.

## A 5.8 GHz tone stopped the calibration at fast_cold
With a -50 dBm tone at 5.8 GHz on rfin from power-up, every trial at fast_cold read "decays", and the search
ended at code 31 with cal_err high (`make tonecal CORNER=fast_cold TRIM=6 GHZ=5.8 DBM=-50`). A run to the
first trial with the detector's nodes saved (schematic, quiet and with the tone) gave the cause. The tone
leaves 24 mV peak to peak across the trap, 400 mV out of the preamplifier's last stage, and lifts the envelope
and the held sample by 48 mV. At code 16 the trap grows as it does with a quiet input, but the envelope rises
by only 13 mV over the held sample within the trial, against 88 mV with a quiet input. The 7.3 GHz growth
rides on the stronger 5.8 GHz signal, and the follower's peak tracks their sum. A rise of 13 mV is below the
comparator's deliberate offset (17 mV at fast_cold), so the trial reads "decays". cal_err is raised, so the
part does not lock a wrong code silently. The input limit during calibration is now -56 dBm, which
`make tonecal` holds at fast_cold (5.8 GHz) and slow_hot (7.3 GHz), the two cases that moved at -50 dBm. A
detector that rejects 5.8 GHz ahead of the follower would raise it; that change is not made.

## CI past its 30 minute aim
CI took 40 minutes on an idle machine (2376 s at the landing of the model and logic) against its 30 minute
aim. A profile of one calibration transient (perf, typ) put 64 % of the time in the PSP model's evaluation and
90 % in loading the matrix; a sparse solver (KLU) changed nothing. The 120 dummy transistors of the drawn
core's ring, every terminal on vss, cost about 30 % of a transient; they stay, since they keep the DAC's units
alike. The calibration transients went from reltol 1e-4 to ngspice's default of 1e-3, where the 10 ps step
limit binds. CI's calibration decks rerun by hand at 1e-3 (extracted qcell) gave the same trials, code and
lock time in ten runs (typ, the other three corners at trim 3 and at their chosen trim, three mismatch samples
at typ), and at the marginal code the envelope over the held sample moved by 1.4 mV at most against the
comparator's 15 mV offset. Each takes about 30 % less CPU. The same tolerance spoiled the top bench's tones:
the transient rejection at typ (CI's top deck rerun by hand, extracted qcell) read 29.4 dB at reltol 1e-3,
33.8 dB at 3e-4, 37.3 dB at 1e-4 and 39.0 dB at 5e-5, against 42.5 dB from S-parameters at the same code. A
bench source meant to force a 5 ps step once the tones ran gave a mean step of 8.3 ps there and still read
29.5 dB at 1e-3: the tolerance, not only the step, sets the figure. The top bench therefore stays at 1e-4, and
its figure reads a few dB low. ngspice does not take a changed reltol on resume, so the whole run keeps one
tolerance; it now pauses at lock and starts its tones 60 ns later instead of at a fixed 660 ns. With these
changes CI took 32 min 46 s (1966 s). The rest came from the critical path, which is two rf calibrations and
then the top bench at fast_cold, the last of the sixteen long runs to start: the model's pair deck in four
parts (the faults phase went from 188 to 85 s), one deck for the trim sweep, supply-valid at 20 ns instead of
30, and a shorter tone window. That gave 30 min 30 s (1830 s). With the level decks in four parts as well, a 2
ns tail after lock and a 10 ns tone window, the next run took 33 min 56 s (2036 s), while the host ran slower:
221 against 197 minutes of user CPU for a little less work. CI stays past its aim.

The design changes since then (the bias core, the DAC's reference) brought CI to 2445 s and 2362 s. In the
last passing run (e4fa8b3) the spec check's runs took 15345 s between them: rf 7668 s (fifteen calibrations
over four corners and eight samples), top 4691 s, comparator 1877 s (32 mismatch runs), iip3 603 s and the
rest 506 s. On 8 cores that is 1918 s before the 67 s of build and tests and the 128 s of faults, so no order
of the runs brings CI under 1800 s. The next run (c47f087, the same design) took 2112 s on a quieter host, with
13328 s of runs (1666 s on 8 cores) and 217 s of build, layout and faults. The order is fixed as well: signoff starts the runs row by row, and the
rows of the specification put the twelve rf runs ahead of top, so top at a non-typical corner (a calibration
and then its whole run, about 1150 s) starts only when rf there has made its two calibrations (about 950 s).
One calibration transient (typ, trim 3, extracted qcell, `rusage`) takes 53835 time points, three Newton
iterations each, and 2.5 ms to load the matrix per iteration; 407 of its 455 s are loading. The step limit
binds: 15 ps instead of 10 ps saved 22 % at typ, but at 20 ps the trial at code 27 at slow_hot read "decays"
and c_osc moved from 27 to 28. The trapezoidal rule divides a ring's growth rate by 1 + (w h / 2)^2, which is
1.05 at 10 ps and 1.21 at 20 ps, so a longer step lets marginal trials read "decays". The step stays at 10 ps, and CI
stays past its aim.

## Notch moved when the detector idled
Switching off the detector's second and third stages after lock moved the notch 4 MHz down and cost 0.6 dB of
rejection at typ (held code 3, trim 3, schematic). Most of it was not the stages' input capacitance but their
base current: it leaves the shared bias node ib, which rose 12 mV and raised stage 1's current, and stage 1's
input is what a and b see. The second stage now stays on, and a PMOS switch sinks about the third stage's base
current from ib through rhigh while that stage is off. The notch then stays at 7.274 GHz and the rejection
moves by 0.05 dB.

## Logic bench blind to a late trial code
The behavioural trap grew at whatever code the logic held, with no lag, so a trial code that reached the DAC on
the release edge passed the bench, although on transistors it put c_osc four codes high at slow_cold. On the
extracted core the tail current barely moves for 1 ns after the code's edge at fast_cold, and for almost 3 ns
at slow_cold, while a quench at code 0 damps the kick's ring by 40 dB in about 2 ns. The trap model now lags
the code by the fastest of these steps and damps in proportion to how far the tail is below the threshold, and
the late code ends in cal_err at 31 for most thresholds.

## Noise figure referred to the corner's own temperature
The rf bench divided the input noise by 4kTR at the corner's temperature, so the figure was taken against a
source at 85 C or -20 C. Against the standard 290 K source the noise factor is F = 1 + (F_T - 1) T / 290, which
puts slow_hot about 0.5 dB higher and the cold corners lower. measure.noise_figure_db now refers every figure to
290 K, and the LNA block deck does the same.

## RF nodes without wire loads
The trap's ends a and b, rfin and rfout carried no wire load, while the bias lines carried theirs two or three
times (in the bias cell, in lna and kick, and at the top level). With 5 fF more across a-b the trimmed and
calibrated rejection at slow_cold and slow_hot fell to 33.5 to 34 dB, and with 10 fF to 27 to 28 dB at every
code, because both slow corners already took trim 0 and had no lower trim left. The top level now carries the
pads, the kit's 2 kV ESD diodes and the routing on a, b, rfin and rfout, and each bias line is loaded once, at
the top level. The trim step went from about 115 to about 135 MHz and CN was made smaller, so the slow corners
take trim 1, typ trim 3 and fast_cold trim 6. With 5 fF either way across the trap, `make centring` now gives
32.9 to 36.6 dB after trim and calibration at the four corners (doc/runs/centring.txt, schematic).

## LNA current set by beta
The LNA mirror fed Q1 through 10 kohm and made up the base-current drop with a fixed emitter resistor in the
reference, which is right at one beta only. Q1 ran 2.42 mA at slow_hot (beta 296) and 6.17 mA at fast_cold
(beta 1764), although the reference is highest at slow_hot. The reference now takes its own base current
through 440 kohm, so its drop follows the feed's drop at any beta. In the LNA block deck Q1 now runs 24.2 to
28.6 times its 104 to 146 uA reference over the four corners (2.96 to 4.19 mA).

## The DAC ran out of codes with a low reference at slow_cold
Over 8 mismatch samples the DAC reference spread from -5 to +17 %, and the thresholds at slow_cold reached code
28. A reference about 16 % low would have left no growing code and ended in cal_err. Two things combined. A
mismatch sweep of the DAC deck with the bias block in it (60 samples, extracted qcell) puts the sigma of the
DAC current near 8 %, and most of it is not in the DAC. In a hand-run deck of the same circuit, switching off
the HBT mismatch alone brought it from 8.6 to 4.2 % at slow_cold, so the PTAT core's npn13G2 pair sets it. On top of that the DAC lost current at the slow
corners. At slow_cold and full scale the dac node sat at 0.11 V, the units were in triode and the DAC gave
81 % of its mirror ratio against 95 % at fast_cold, which pushed the slow thresholds 4 codes up.

The cascode's bias diode is now 6 um long (dac at 0.16 V at slow_cold, full scale), and the reference is four
units of the array whose on switch is gated by gcas. That switch is a replica of the cascode, so the
reference's source devices see the units' drain voltage and the ratio holds at every corner (0.98 at the slow
corners, 1.02 at fast_cold). The reference units sit on the spare corners of the core, with their centroid on
the centre unit. The bias block's DAC line is 17.8 um wide (36 uA at typ), which keeps four codes with 30 dB
at fast_cold (`make codesweep CORNER=fast_cold`). The code sweeps now put the threshold at code 21 at
slow_hot, 20 at slow_cold and 14 at fast_cold.

## The PTAT core's HBT pair set the DAC's spread
On the merged design the slow_cold threshold sits at trim 1, and with the DAC reference 3 sigma low (8.3 %
sigma of the unit step, 60 samples of the qcell deck with the bias block) it moved to about code 31, past the
code 29 that leaves two codes of headroom. The kit draws a 10 % area sigma for every npn13G2 instance whatever
its Nx, so the PTAT core's two HBTs alone gave 7.4 % of the DAC current (bias deck, MOS mismatch off).
Three designs were tried:
- Eight repeated instances a side (4.6 % sigma). The operating point then failed now and then: 8 of 120
  samples of the qcell deck, and 3 of 9 rf runs at slow_cold, where ngspice's Newton steps ended in a
  singular matrix on the diodes' inner collector nodes and NaN in the pair's self-heating. A nodeset on the
  core, KLU and a shunt conductance did not cure it.
- Q1 at four times Q2's current and every mirror 1 um long (4.8 %). The mirror gates then held four times the
  charge, and the bias start-up took 105 ns at slow_cold against the 80 ns limit (75 ns with a stronger kick).
- Q1 at eight times Q2's current with the mirrors as they were: dVbe = VT ln 64, so the same area error weighs
  half as much. The DAC and LNA lines stay within 0.7 % of their old values at every corner, the core draws
  140 uA more, and the start-up takes 38.6 ns at slow_cold (bias deck, schematic).

`make headroom` (doc/runs/headroom.txt) now gives a sigma of 4.6 to 5.3 % and, with the reference 3 sigma low,
the threshold at code 26.9 at worst (slow_hot), 4.1 codes below code 31.

## Schematic and extracted pair were different devices
The schematic pair had selft=0, and Magic's extraction drops instance parameters, so sign-off simulated a pair
that heats itself while the hand-run benches did not. In ngspice 45 the selft=0 pair also took on the
temperature rise of the HBT evaluated just before it. The two disagreed by 0.7 to 1.5 dB in the model's
comparison. The pair now runs at the kit's default self-heating in both netlists. At code 0 the pedestal keeps
the tail at about 43 uA at slow_cold and 56 to 60 uA at the other corners, where the self-heating network
converges.

## One Via2 cut carried the tail
The whole tail current (325 uA at typ, 340 uA at fast_cold, code 31) went through one Via2 cut, Metal3
risers and a trunk 0.3 um wide. The kit rates Via2 at 0.4 mA per cut and Metal3 at 0.6 mA up to 0.3 um wide,
both at 105 C. The tail path now has four cuts at the emitters, one cut per cascode finger (five and six),
and Metal2 and Metal3 of 0.7 to 1 um from the emitters to the dac trunk. The vss, vdd_lv and dac trunks are 1 um wide.

## A swapped pair of units passed LVS
Swapping one "4 3" pair in the DAC map keeps the netlist, so LVS and the qcell row stay as they are, yet bit 3's
centroid moves by 0.6 um. The layout script now computes every bit's and the reference's centroid from the map
and stops the build when one is more than 0.05 um off the centre unit. tests/test_layout_guard.py builds a
copy with such a swap and expects the build to stop.

## Crossing decks out of date
The notch block deck still stood in for the LNA and buffer with the capacitors and resistors of an early
design and fed the DAC a fixed 20 uA against the bias block's 36 uA, so its notch and threshold no longer
matched the whole circuit's. It now has the LNA, the buffer and the bias block around the trap, and its
growth runs sit around the present threshold (codes 14 to 24). The LNA block deck held trim 3, and the trap in
series from A to B isolates A more as the trim lowers the notch: at typ the gain to A runs from 12.9 dB at
trim 0 to 22.2 dB at trim 7. With bcs capacitors the tester picks trim 6, so trim 3 read 12.3 dB there. The
deck now prints the gain at every trim, and `make crossings` judges it at the trim that the rf bench chose at
the same crossing (no trim from rf is a miss). At the tester's trim the gain to A is 16.2 dB at both bcs
crossings and 17.5 dB at typ, still under the 18 dB of the first-cut aim, while the whole circuit's S21 is
17.2 dB at typ against its 15 dB budget. A larger LNA load would cost IIP3 (already short of its stretch row)
and the stability margin (least mu 1.01 to 1.02), so no change is made.

## Detector gain short of its aim at slow_hot
The detector's gain from a-b to the followers at 7.3 GHz is 17.0 dB at slow_hot, 19.98 dB at slow_cold and
16.9 dB with ss devices and bcs passives, against a 20 dB aim (21.3 dB at typ, 24.2 dB at fast_cold; block
deck). The stages are limited by the slow HBTs' fT, so the gain spreads by 7 dB over the corners. Three
attempts, none kept:
- Third-stage loads 8 um instead of 4.2 um: 20.2 dB at slow_hot and 20.5 dB at the crossing, and rf at slow_hot
  found c_osc at the threshold (23, code 4, 48.2 dB), one code lower than before. At fast_cold the gain rose to
  27.7 dB, and more at the low frequencies of the kick's step. The calibration at the middle trim read "grows"
  on the quiet readings after the wait and stopped with cal_err at 155 ns, before any trial (rf at fast_cold,
  extracted qcell); the tester's rule fell back to trim 0, which failed the same way, and locked at trim 6.
- Second-stage loads 3.6 um and third-stage loads 6.2 um: 20.4 dB at slow_hot, and the same cal_err at
  fast_cold's middle trim.
- Third-stage loads 7 um: fast_cold's middle trim calibrates as before (code 1, c_osc 14), but the gain is
  19.6 dB at slow_hot and 19.8 dB at the crossing.

The aim at the slow corners and the quiet readings at fast_cold pull the same gain in opposite directions; a
gain that held its value over the corners would need a stage whose gain does not follow the HBTs' fT. With
the present detector the search finds c_osc within one code of the threshold at every corner and crossing.

## LNA current outside its first-cut window at a crossing
Q1's current follows the PTAT reference, so the LNA's gm and gain stay flat over temperature. PTAT alone spans
358/253 = 1.42 from -20 to 85 C, and with process, supply and the resistors the LNA block deck gives 3.03 mA
at the slow and cold crossing and 5.09 mA fast and hot at the low supply: a ratio of 1.68 against the 5/3 of
the 3 to 5 mA window. No mirror ratio fits both ends. Three attempts: the first mirror, set by beta, gave 2.69
to 5.76 mA; the present one, whose reference tracks beta, gives 3.03 to 5.09 mA; its output mirror at 69 um
instead of 70 um gave 2.98 to 5.00 mA (block deck only, not kept). A current flatter than PTAT would fit the
window, at the cost of gain falling when hot.

## Detector sink figure in its comment
The detector's comment gave the ib sink that stands in for the third stage's base current as about 6 uA. That
is what the stage's 0.6 mA would draw at a beta of 100, but the npn13G2 runs near 800 there (0.577 mA and
0.73 uA at typ), and the rhigh of 0.5 by 260 um passes about 1.1 uA at the 0.92 V of ib. An operating point
of the detector at each corner, schematic, with the bias block as its source and enable low and then high,
gives these figures (the last column from a copy of the cell without the sink):

| Corner | Sink, stage 3 off | Stage 3 base current | ib at lock, with the sink | ib at lock, without it |
|---|---|---|---|---|
| typ | 1.09 uA | 0.73 uA | -3.8 mV | +7.7 mV |
| slow_hot | 0.96 uA | 1.62 uA | +7.3 mV | +17.8 mV |
| slow_cold | 0.80 uA | 0.61 uA | -2.1 mV | +7.0 mV |
| fast_cold | 1.33 uA | 0.27 uA | -10.4 mV | +2.6 mV |

The comment now gives the sink's and the base current's figures from these runs. Only the comment changed.
The sink still draws five times the base current at fast_cold, where ib moves more with it than without it.

## Start-up pull-down figure in the bias block
The bias block's comment, like the first entry here, put the start-up pull-down at about 1 uA. Its gate sits
at vdd, so it takes more at the high supply and with fast devices. An operating point of the bias block at
each corner, schematic, with the loads of its block deck, gives 1.81 uA at typ, 0.98 uA at slow_hot, 1.06 uA
at slow_cold and 3.25 uA at fast_cold. At fast_cold the copy still lifts nsense to 1.57 V of 1.65 V, and the
kick stays off. The comment now gives about 1.8 uA at typ and 1.0 to 3.3 uA over the corners. Only the
comment changed.

## Shared trim lines bypassed trap 2
With both banks on one set of trim drivers, the rejection at typ stopped at 40 dB and trap 2 made no notch of
its own in the chain (d over c never fell below 0.5 from 6.8 to 10 GHz), while a current injected at c showed
trap 2 notching on its own (d over c down to 0.045 at 7.37 GHz). The switches' gate capacitance put 0.38 V of
trap 1's 7.3 GHz swing on each trim line, and the lines carried it into trap 2's switches. Trap 2's bank now
has its own three drivers from the trim pins, and the rejection at 7.3 GHz rose to 77 dB at typ (held code 3,
trim 3, schematic).

## Second stage compresses first
The two-tone intercept at typ fell to -23.0 dBm (held code 3, trim 3, schematic qcell, `iip3.two_tones`), from
-12.93 dBm with the buffer at b. In the same transient the third-order products sit at -41 dBc at b, -19 dBc at
stage 2's follower output and -14 dBc at c. The follower runs 0.65 mA in an Nx=4 device, kept at the buffer's
size so that b sees the buffer's input capacitance, and drives about 60 ohm (the series resistor and the
common-base emitter). At 5.8 GHz it passes only 0.44 of b's swing. Attempts, none kept:
- follower at 1.3 mA: -22.5 dBm, 18.3 dB of gain;
- follower at 1.3 mA and the common-base stage at 2 mA: -22.1 dBm, 18.6 dB;
- as the last, with twice the series resistor: -20.9 dBm, 16.3 dB.

The follower and the common-base stage carry the same signal current as the LNA's output stage for the same
swing at c, so a stage 2 as linear as the LNA needs about the LNA's current, which the power budget does not
hold. Open.

## The logic's clock gate never opened
With the logic's own enable on the gate alone, the calibration transient at typ locked nothing: no code moved
and cal_done stayed low for 630 ns (rf at typ, schematic). The enable comes out of d_cosim low, and the logic
sets it only on a clock edge, which the closed gate never passed. A kit NAND with one inverted input now holds
the gate open while rst_n is low, so the clock runs through the reset and the logic raises its enable before
the release.

## The model bench's band read nothing in wide mode
The first model bench treated a band that ran off its sweep as an error, and in wide mode the rejection stays
above 30 dB from the lower edge (6.99 GHz at typ) to past 8.8 GHz, so the row model_band had no figure at any
corner. The stages' loads roll the gain off above the notches, so the band has no upper edge there. Every band
is now taken within 7.3 GHz plus or minus 1 GHz, as rf takes it, and a side that runs past the window stops at
its end. The model and the transistors then agree within 0.1 % at typ, which is the lower edges' 1.3 MHz.

## The planted tank slip no longer showed
The planted fault that draws the largest trim branch as its neighbour left model_residual at 44.6 dB at
fast_cold, the one corner that trims above 3, because the two notches add. The slip stays listed as a miss,
and a branch whose switch gate is left on vss is the circuit fault that the model's rows catch (23.7 dB and no
code with 30 dB at fast_cold).

## rf judged trap 2 at trap 1's code
rf held trap 2 at the code that the calibration locked on trap 1, not at the code that the logic drives onto
trap 2, so a slip in the logic's offsets would have passed every row. rf now reads trap 2's code pins from each
calibration transient and judges trap 2 at that code in both modes.

## The wide mode barely widens the band
With the offset branches at about 170 MHz either side, the wide mode moves the 30 dB band's lower edge by only
18 to 20 MHz and costs 27 to 38 dB at 7.3 GHz, because two coincident deep notches already hold 30 dB over
more than 1.2 GHz. A smaller offset (100 MHz) left the lower edge where it was, and a larger one (230 MHz) took
the rejection at 7.3 GHz to 46.5 dB. The cause was the offset's direction: above the image the stages' own
roll-off holds 30 dB past 8.3 GHz, so trap 2's move upwards was spent where nothing was missing. Trap 2's
offset branch now moves it below the deep mode's 30 dB edge in wide mode and trap 1's lifts it a little. At typ
the wide mode's 30 dB band then starts at 6.785 GHz against 7.000 GHz in deep mode, with 59.0 dB at 7.3 GHz
(rf in CI's run of 63744f5, extracted qcell).

## CI ran past its 120 minutes, with one search per mode
CI of 8d110c5 took 8750 s and 966 min of CPU on an 8-core machine that needed 1.6 times the CPU of the one
before. The calibration transients were most of it, and rf made two in every one of its 12 runs, because the
search ran in the mode that the pin held and each mode needed its own. The traps' mode lines now follow the pin
only from cal_done on, through a kit AND gate, so the search always runs in the deep state and one calibration
serves both modes; rf calibrates once and takes both modes' figures at that code.
