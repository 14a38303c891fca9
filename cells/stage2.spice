* stage2: isolating stage between the traps, a follower into a resistor-fed common-base stage
.subckt stage2 b c ib vdd vss

* input, loading b as the buffer does
xrload b vdd vss rppd w=1u l=7.7u
xrbase b bf vss rppd w=4u l=0.6u
xqf vdd bf e vss npn13G2 Nx=4
xrsink e vss vss rppd w=1u l=2.4u

* transconductance, set by the series resistor
xcc e x cap_cmim w=40u l=40u
xrs x ecb vss rppd w=4u l=0.45u
xrdc ecb vss vss rppd w=2u l=1.36u

* common base, 1 mA
xqc c nb ecb vss npn13G2 Nx=4
xcb nb vss cap_cmim w=30u l=30u
xrfeed ib nb vss rppd w=1u l=4u
* 40 uA: self-heating network off
xqr ib ib nref vss npn13G2 Nx=1 selft=0
xrr nref vss vss rppd w=0.5u l=15u

* load, as at a
xll c vdd coil l=1.5n
xcl c vss cap_cmim w=20u l=20u
xrl c vdd vss rppd w=2u l=4u
.ends stage2
