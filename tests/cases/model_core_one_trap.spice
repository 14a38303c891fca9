* core with its second tank missing
.subckt ratnotch_core rfin rfout a b c d vdd vdd_lv vss
xtank1 a b trim_b2 trim_b1 trim_b0 shift1 vss tank wcn=11.37u woff=3.1u
xstage2 b c ib_st2 vdd vss stage2
xbuffer c rfout ib_buf vdd vss buffer
.ends ratnotch_core
