* bias: PTAT reference and current outputs
.subckt bias ib_lna ib_buf ib_dac ib_det ib_kick ib_st2 ib_dac2 vdd vss

* PTAT core, 20 uA in Q2's side and 160 uA in Q1
* The core runs at tens of uA, so the self-heating network is off (selft=0) in every HBT here.
* The kit draws a 10 % area sigma for every npn13G2 instance whatever its Nx, which alone moved the DAC line by
* 7.4 % (1 sigma) when both sides ran 20 uA. Q1 now runs eight times Q2's current (xm2 eight times xm1), so
* dVbe = VT ln(8 x 8) and the same area error weighs half as much against it. Repeated HBTs would average the
* error instead, but they broke the operating point's Newton steps in the whole core, and a 1 um mirror slowed
* the start-up fourfold.
xq1 nbase nbase vss vss npn13G2 Nx=1 selft=0
xq2 ncoll nbase nemit vss npn13G2 Nx=8 selft=0
* dVbe / R: 108 mV over 5.6 kohm at 27 C
xr nemit vss vss rppd w=2u l=44.6u
xm1 ncoll ncoll vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=5p ad=5p ps=24u pd=24u
xm2 nbase ncoll vdd vdd sg13_hv_pmos w=80u l=0.5u ng=16 as=40p ad=40p ps=192u pd=192u

* start-up
* A quarter-unit copy of the core current lifts nsense over a ~1 uA pull-down and turns the kick off.
xmcopy nsense ncoll vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=1.25p ad=1.25p ps=7u pd=7u
xmpull nsense vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.3p ad=0.3p ps=1.6u pd=1.6u
xmkick nbase nsense vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* outputs, 10 uA per 5 um unit
xmlna ib_lna ncoll vdd vdd sg13_hv_pmos w=70u l=0.5u ng=14 as=35p ad=35p ps=168u pd=168u
xmbuf ib_buf ncoll vdd vdd sg13_hv_pmos w=25u l=0.5u ng=5 as=12.5p ad=12.5p ps=60u pd=60u
xmdac ib_dac ncoll vdd vdd sg13_hv_pmos w=17.8u l=0.5u ng=4 as=8.9p ad=8.9p ps=42.72u pd=42.72u
xmdet ib_det ncoll vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=5p ad=5p ps=24u pd=24u
xmkickout ib_kick ncoll vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=5p ad=5p ps=24u pd=24u
xmst2 ib_st2 ncoll vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 as=10p ad=10p ps=48u pd=48u
xmdac2 ib_dac2 ncoll vdd vdd sg13_hv_pmos w=17.8u l=0.5u ng=4 as=8.9p ad=8.9p ps=42.72u pd=42.72u
.ends bias
