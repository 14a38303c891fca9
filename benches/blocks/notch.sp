* notch: trap, Q-enhancement DAC and kick between the LNA and the buffer
.include header.spice
.include $ROOT/cells/coil.spice
.include $ROOT/cells/lna.spice
.include $ROOT/cells/tank.spice
.include $ROOT/cells/qcell.spice
.include $ROOT/cells/kick.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice
.include sg13g2_stdcell.spice
* trapezoidal rule: gear fails at the kick's release and damps the ring
.option method=trap reltol=1e-4

vvdd vdd 0 {vdd}
vvlv vdd_lv 0 {vdd_lv}

* the LNA from a 50 ohm source at A, the buffer into 50 ohm at B, every bias from the bias block
rsource rfin 0 50
xlna rfin a iblna vdd 0 lna
xbuffer b rfout ibbuf vdd 0 buffer
rload rfout 0 50
xbias iblna ibbuf ibq ibdet ibk ibst2 ibqb vdd 0 bias
rst2 ibst2 0 20k
rqb ibqb 0 20k
rdet ibdet 0 20k
* kick and detector inputs at b, about 70 fF and 100 fF
xcb1 b 0 cap_cmim w=6.83u l=6.83u
xcb2 b 0 cap_cmim w=8.16u l=8.16u
* 1 A into A, so vm(b) reads in ohms
iin 0 a dc 0 ac 1

xtank a b t2 t1 t0 0 0 tank
xq a b c4 c3 c2 c1 c0 ibq vdd_lv 0 qcell
xkick b en ibk vdd_lv 0 kick

* same trap and DAC between ideal drives, for the A-B admittance, with its own bias block
va2 a2 0 dc {vdd} ac 0.5
vb2 b2 0 dc {vdd} ac 0.5 180
xtank2 a2 b2 t2d t1d t0d 0 0 tank
xq2 a2 b2 c4d c3d c2d c1d c0d ibq2 vdd_lv 0 qcell
xbias2 iblna2 ibbuf2 ibq2 ibdet2 ibk2 ibst2b ibq2b vdd 0 bias
rlna2 iblna2 0 5k
rbuf2 ibbuf2 0 10k
rdet2 ibdet2 0 20k
rkick2 ibk2 0 20k
rst2b ibst2b 0 20k
rq2b ibq2b 0 20k

* trim and code bits through 200 ohm
vt2 t2s 0 dc {vdd_lv}
vt1 t1s 0 dc 0
vt0 t0s 0 dc 0
rt2 t2s t2 200
rt1 t1s t1 200
rt0 t0s t0 200
vc4 c4s 0 dc 0
vc3 c3s 0 dc 0
vc2 c2s 0 dc 0
vc1 c1s 0 dc 0
vc0 c0s 0 dc 0
rc4 c4s c4 200
rc3 c3s c3 200
rc2 c2s c2 200
rc1 c1s c1 200
rc0 c0s c0 200
* own resistors for the second copy, so the drives do not couple the copies
rt2d t2s t2d 200
rt1d t1s t1d 200
rt0d t0s t0d 200
rc4d c4s c4d 200
rc3d c3s c3d 200
rc2d c2s c2d 200
rc1d c1s c1d 200
rc0d c0s c0d 200

* kick released at 5 ns from a standard cell
ven ens 0 pulse(0 {vdd_lv} 0.1n 50p 50p 4.85n 100u)
ren ens enr 200
xbuf en enr vdd_lv 0 sg13g2_buf_1

.control
set num_threads=1
op
let lv = v(vdd_lv)
set lvs = $&lv
print v(xq.tail) v(xq.dac) v(xq.gcas) v(xq.xp0.mid) v(xq.xu01.mid) i(vvdd) i(vvlv)

* trim sweep at code 4, near the locked codes
alter vc2 dc = $lvs
foreach trim 0 1 2 3 4 5 6 7
  let x2 = floor($trim/4)*$lvs
  let x1 = (floor($trim/2) - 2*floor($trim/4))*$lvs
  let x0 = ($trim - 2*floor($trim/2))*$lvs
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  ac lin 301 6e9 9e9
  meas ac fnotch min_at vm(b) from=6e9 to=9e9
  meas ac depth min vm(b) from=6e9 to=9e9
  echo trim $trim fnotch $&fnotch depth $&depth
end

* code sweep at trim 4
alter vt2 dc = $lvs
alter vt1 dc = 0
alter vt0 dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let x4 = floor($code/16)*$lvs
  let x3 = (floor($code/8) - 2*floor($code/16))*$lvs
  let x2 = (floor($code/4) - 2*floor($code/8))*$lvs
  let x1 = (floor($code/2) - 2*floor($code/4))*$lvs
  let x0 = ($code - 2*floor($code/2))*$lvs
  alter vc4 dc = $&x4
  alter vc3 dc = $&x3
  alter vc2 dc = $&x2
  alter vc1 dc = $&x1
  alter vc0 dc = $&x0
  ac lin 301 6e9 9e9
  meas ac fnotch min_at vm(b) from=6e9 to=9e9
  meas ac depth min vm(b) from=6e9 to=9e9
  let yab = -i(va2)
  let gyab = real(yab)
  let byab = imag(yab)
  meas ac gab find gyab at=7.3e9
  meas ac bab find byab at=7.3e9
  meas ac zab find vm(b) at=7.3e9
  echo code $code gab $&gab bab $&bab zb73 $&zab fnotch $&fnotch depth $&depth
end

* growth after the kick, around the threshold
foreach code 14 16 18 20 22 24
  let x4 = floor($code/16)*$lvs
  let x3 = (floor($code/8) - 2*floor($code/16))*$lvs
  let x2 = (floor($code/4) - 2*floor($code/8))*$lvs
  let x1 = (floor($code/2) - 2*floor($code/4))*$lvs
  let x0 = ($code - 2*floor($code/2))*$lvs
  alter vc4 dc = $&x4
  alter vc3 dc = $&x3
  alter vc2 dc = $&x2
  alter vc1 dc = $&x1
  alter vc0 dc = $&x0
  tran 2p 30n 0 10p
  let vab = v(a) - v(b)
  meas tran early pp vab from=12n to=14n
  meas tran late pp vab from=28n to=30n
  echo grow $code early $&early late $&late
end
.endc
.end
