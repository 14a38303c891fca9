* buffer block: S parameters, mu and input conductance at b
.include header.spice
.include $ROOT/cells/buffer.spice

vsup vdd 0 {vdd}
iref 0 ib 50u
xbuf b rfout ib vdd 0 buffer

* b fed at vdd as through the trap; port 1 at b, port 2 at rfout
lfeed vdd b 1
cp1 b p1 1
rp1 p1 s1 50
v1 s1 0 dc 0 ac 1
rp2 rfout s2 50
v2 s2 0 dc 0 ac 0

* input conductance: current into b with rfout loads switched in by their series resistors
iin 0 b dc 0 ac 0
lx rfout nx 1n
rx nx 0 1e12
cy rfout ny 0.5p
ry ny 0 1e12
lz rfout nz 1n
cz nz nzz 0.5p
rz nzz 0 1e12

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let icc = -i(vsup)
print icc v(b) v(xbuf.e) v(xbuf.nbias) v(ib)

ac dec 40 0.1e9 20e9
let s11 = 2*v(b) - 1
let s21 = 2*v(rfout)
alter v1 ac = 0
alter v2 ac = 1
ac dec 40 0.1e9 20e9
let s12 = 2*ac2.v(b)
let s22 = 2*ac2.v(rfout) - 1
let s11 = ac1.s11
let s21 = ac1.s21
let det = s11*s22 - s12*s21
let mu = (1 - abs(s11)^2)/(abs(s22 - det*conj(s11)) + abs(s12*s21))
let s22_db = db(s22)
let s21_db = db(s21)
meas ac mu_min min mu
print mu[0] mu[40] mu[80] abs(s11)[40] abs(s21)[40] abs(s12)[40] abs(s22)[40] abs(s11)[80] abs(s21)[80] abs(s12)[80] abs(s22)[80] frequency[40] frequency[80]
meas ac s22_db_5g8 find s22_db at=5.8e9
meas ac s21_db_5g8 find s21_db at=5.8e9

alter v2 ac = 0
alter rp1 = 1e12
alter iin ac = 1
foreach load 50 1m 1e12
  alter rp2 = $load
  ac lin 41 5e9 9e9
  let g = real(1/v(b))
  meas ac g_min min g
  print g_min
end
alter rp2 = 1e12
alter rx = 1m
ac lin 41 5e9 9e9
let g = real(1/v(b))
meas ac g_min_1nh min g
alter rx = 1e12
alter ry = 1m
ac lin 41 5e9 9e9
let g = real(1/v(b))
meas ac g_min_0p5pf min g
alter ry = 1e12
alter rz = 1m
ac lin 41 5e9 9e9
let g = real(1/v(b))
meas ac g_min_lc min g
.endc
.end
