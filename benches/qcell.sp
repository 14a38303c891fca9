* qcell: DAC current into the cascode at codes 0, 1, 15, 16 and 31
* a signoff deck: models, corner and cells come from outside it

vvdd vdd 0 {vdd}
vvlv vdd_lv 0 {vdd_lv}

* a and b held at vdd through small resistors from their own source, whose current is the tail current
vab ab 0 {vdd}
xra ab a 0 rsil w=2u l=4u
xrb ab b 0 rsil w=2u l=4u

* the reference from the bias block itself, so that a mismatch run covers the whole reference path
* (PTAT core, its mirror and the reference units); vref only reads the current
.include $ROOT/cells/bias.spice
xbias ib_lna ib_buf ib_dac ib_det ib_kick ib_st2 ib_dac2 vdd 0 bias
vref ib_dac ib dc 0
vlna ib_lna 0 dc 0.8
vbuf ib_buf 0 dc 0.8
vdet ib_det 0 dc 0.8
vkick ib_kick 0 dc 0.8
vst2 ib_st2 0 dc 0.8
vdac2 ib_dac2 0 dc 0.8

* code bits from standard cells, their inputs through 200 ohm
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
rc0 c0s c0r 200
rc1 c1s c1r 200
rc2 c2s c2r 200
rc3 c3s c3r 200
rc4 c4s c4r 200
xb0 code0 c0r vdd_lv 0 sg13g2_buf_1
xb1 code1 c1r vdd_lv 0 sg13g2_buf_1
xb2 code2 c2r vdd_lv 0 sg13g2_buf_1
xb3 code3 c3r vdd_lv 0 sg13g2_buf_1
xb4 code4 c4r vdd_lv 0 sg13g2_buf_1

xdut a b code4 code3 code2 code1 code0 ib vdd_lv 0 qcell

.control
set num_threads=1
op
let lv = v(vdd_lv)
set high = $&lv
let tail = -i(vab)
set i0 = $&tail
let reference = i(vref)
set iref = $&reference

alter vc0 dc = $high
op
let tail = -i(vab)
set i1 = $&tail

alter vc1 dc = $high
alter vc2 dc = $high
alter vc3 dc = $high
op
let tail = -i(vab)
set i15 = $&tail

alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $high
op
let tail = -i(vab)
set i16 = $&tail

alter vc0 dc = $high
alter vc1 dc = $high
alter vc2 dc = $high
alter vc3 dc = $high
op
let tail = -i(vab)
set i31 = $&tail

* the mean step over the full scale, and each measured step against it
let step = ($i31 - $i0) / 31
let unit_ua = step * 1e6
let tail0_ua = $i0 * 1e6
let tail31_ua = $i31 * 1e6
let step_ratio = ($i16 - $i15) / step
let bit0_ratio = ($i1 - $i0) / step
let pedestal_steps = $i0 / step
let ref_ua = $iref * 1e6
print unit_ua tail0_ua tail31_ua step_ratio bit0_ratio pedestal_steps ref_ua
.endc
.end
