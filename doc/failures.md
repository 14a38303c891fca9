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
