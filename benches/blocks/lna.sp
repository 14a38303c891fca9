* lna block: match, gain, noise figure with the tank, the buffer and the bias block as its load
.include header.spice
.include $ROOT/cells/coil.spice
.include $ROOT/cells/lna.spice
.include $ROOT/cells/tank.spice
.include $ROOT/cells/qcell.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice

vsup vdd 0 {vdd}
vsup_lv vdd_lv 0 {vdd_lv}
xbias iblna_src ibbuf ibdac ibdet ibkick ibst2 ibdac2 vdd 0 bias
vref iblna_src iblna 0
* the bias line, 300 um
xwire iblna 0 cap_cmim w=5u l=5u
* simulated temperature in kelvin, for the noise figure against 290 K
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1k
* the detector's and kick's bias outputs into diode-like loads
rdet ibdet 0 20k
rkick ibkick 0 20k
rst2 ibst2 0 20k
rdac2 ibdac2 0 20k
vin s1 0 dc 0 ac 1
rs s1 rfin 50
xlna rfin a iblna vdd 0 lna

* the tank at trim 3, its bits driven through 200 ohm; the last step repeats the gain at every trim
vtrim2 trim_src2 0 dc 0
vtrim1 trim_src1 0 dc {vdd_lv}
vtrim0 trim_src0 0 dc {vdd_lv}
rtrim2 trim_src2 trim2 200
rtrim1 trim_src1 trim1 200
rtrim0 trim_src0 trim0 200
xtank a b trim2 trim1 trim0 0 0 tank
* the pair at code 3, near where the search locks
rcode4 0 code4 200
rcode3 0 code3 200
rcode2 0 code2 200
rcode1 vdd_lv code1 200
rcode0 vdd_lv code0 200
xqcell a b code4 code3 code2 code1 code0 ibdac vdd_lv 0 qcell
* kick and detector at a and b: about 70 fF and 100 fF at b
xcb1 b 0 cap_cmim w=6.83u l=6.83u
xcb2 b 0 cap_cmim w=8.16u l=8.16u
xbuf b rfout ibbuf vdd 0 buffer
rl rfout 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let lv = v(vdd_lv)
set lvs = $&lv
let icc = -i(vsup)
print icc v(xlna.bq) v(xlna.c1) v(xlna.cas) v(a)
let ilna = @q.xlna.xq1.qnpn13g2[ic]
let iref = i(vref)
let ilna_ratio = ilna/iref
print ilna iref ilna_ratio
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
let vbc_q1 = v(xlna.bq) - v(xlna.c1)
print vbc_q1

ac lin 81 4e9 12e9
let s11_db = db(2*v(rfin) - 1)
let gain_db = db(v(a)/v(rfin))
let s21_db = db(2*v(rfout))
meas ac s11_db_5g8 find s11_db at=5.8e9
meas ac gain_a_db_5g8 find gain_db at=5.8e9
meas ac s21_db_5g8 find s21_db at=5.8e9
meas ac s21_db_7g3 find s21_db at=7.3e9
meas ac s21_max max s21_db
meas ac s11_min min s11_db
meas ac gain_max max gain_db

noise v(rfout) vin lin 3 5.7e9 5.9e9
setplot noise1
let nf_db = 10*log10(1 + (inoise_spectrum^2/(4*1.380649e-23*$kelvin*50) - 1)*$kelvin/290)
print nf_db

* poly resistors must show up in the noise
noise v(rfout) vin lin 1 5.8e9 5.8e9 1
setplot noise3
print onoise_total
print all

* gain to A at every trim, for the trim that the tester picks at a corner
foreach trim 0 1 2 3 4 5 6 7
  let x2 = floor($trim/4)*$lvs
  let x1 = (floor($trim/2) - 2*floor($trim/4))*$lvs
  let x0 = ($trim - 2*floor($trim/2))*$lvs
  alter vtrim2 dc = $&x2
  alter vtrim1 dc = $&x1
  alter vtrim0 dc = $&x0
  ac lin 3 5.7e9 5.9e9
  let gain_trim = db(v(a)/v(rfin))
  let gain_at = gain_trim[1]
  echo trim $trim gain_a $&gain_at
end
.endc
.end
