* core with two traps, shortened
.subckt ratnotch_core rfin rfout a b c d wide vdd vdd_lv vss
xlna rfin a ib_lna vdd vss lna
xtank1 a b trim_b2 trim_b1 trim_b0 shift1 vss tank
+ wcn=11.37u woff=3.1u
xstage2 b c ib_st2 vdd vss stage2
* trap 2 sits above trap 1 in deep mode until its offset branch is on
xtank2 c d trim_b2 trim_b1 trim_b0 shift2 vss tank wcn=10.2u woff=2.5u
xbuffer d rfout ib_buf vdd vss buffer
xbias ib_lna ib_buf ib_dac ib_det ib_kick ib_st2 ib_dac2 vdd vss bias
xw_a a vss cap_cmim w=3.55u l=3.55u
xw_c c vss cap_cmim w=3u l=3u
xw_d d vss cap_cmim w=2.9u l=2.9u
xw_cd c d cap_cmim w=1.3u l=1.3u
xw_ib_st2 ib_st2 vss cap_cmim w=5u l=5u
.ends ratnotch_core
