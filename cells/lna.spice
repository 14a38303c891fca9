* lna: cascode with inductive degeneration, 5.8 GHz
.subckt lna rfin a ib vdd vss

* input match
xcin rfin g cap_cmim w=40u l=40u
xlb g bq coil l=2.16n
* base-emitter cap, 340 fF: pulls the match down to 5.8 GHz with a short Lb
xcex bq eq cap_cmim w=15u l=15u
* Re(Zin) follows fT Le, so Le centres it between slow_hot (31 ohm) and fast_cold (76 ohm)
xle eq vss coil l=0.21n

* cascode, 4 mA
* Q1 Nx=6: low rb for NF
xq1 c1 bq eq vss npn13G2 Nx=6
xq2 a cas c1 vss npn13G2 Nx=4
xrcas vdd cas vss rppd w=2u l=1.5u
xccas cas vss cap_cmim w=40u l=40u

* load, tuned with the trap and buffer at b
xll a vdd coil l=1.5n
xcl a vss cap_cmim w=18u l=18u
* 520 ohm across the load: sets 19 dB gain
xrl a vdd vss rppd w=2u l=4u

* bias mirror
* The reference runs at a sixth of Q1 density, so its emitter resistor makes up Vt ln(6) plus the base-current drop in the 10k feed.
* 100 uA: self-heating network off
xqr ib ib nref vss npn13G2 Nx=1 selft=0
xrr nref vss vss rppd w=1u l=5.3u
xrfeed ib bq vss rppd w=1u l=38u
* wire, ~150 um
xwib ib vss cap_cmim w=8u l=8u
.ends lna
