* buffer: emitter follower from b into 50 ohm
.subckt buffer b rfout ib vdd vss

* follower, 3 mA
xqf vdd bf e vss npn13G2 Nx=4
xrbase b bf vss rppd w=4u l=0.6u
xrload b vdd vss rppd w=1u l=7.7u
xrs e out vss rppd w=4u l=0.6u
xcdc out rfout cap_cmim w=40u l=40u

* sink
* Qr runs at a sixth of the sink density, so its emitter resistor makes up about Vt ln(10) plus the sink base current.
xqs e nbias vss vss npn13G2 Nx=6
xrb nbias ib vss rppd w=1u l=4u
* 50 uA: self-heating network off
xqr ib ib nref vss npn13G2 Nx=1 selft=0
xrr nref vss vss rppd w=1u l=6.6u
xcb nbias vss cap_cmim w=20u l=20u
.ends buffer
