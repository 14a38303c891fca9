* kick: trap release below and above the oscillation threshold
.include header.spice
.include $ROOT/cells/coil.spice
.include $ROOT/cells/tank.spice
.include $ROOT/cells/qcell.spice
.include $ROOT/cells/kick.spice
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param code=20

vvdd vdd 0 {vdd}
vvlv vdd_lv 0 {vdd_lv}

* node A stands for the LNA output, node B for the buffer input
xll a vdd coil l=1.5n
xca a 0 cap_cmim w=15.2u l=15.2u
xra a vdd 0 rppd w=2u l=15u
xcb b 0 cap_cmim w=10.6u l=10.6u

xtank a b t2 0 0 0 0 tank
xq a b c4 c3 c2 c1 c0 ibq vdd_lv 0 qcell
vkick b bk 0
xkick bk en ibk vdd_lv 0 kick
iq vdd ibq 20u
ik vdd ibk 20u
rt2 vdd_lv t2 200

* code 0 while the kick sinks, trial code from the release at 5 ns
vc4 c4s 0 pwl(0 0 5n 0 5.05n {vdd_lv*floor(code/16)})
vc3 c3s 0 pwl(0 0 5n 0 5.05n {vdd_lv*(floor(code/8) - 2*floor(code/16))})
vc2 c2s 0 pwl(0 0 5n 0 5.05n {vdd_lv*(floor(code/4) - 2*floor(code/8))})
vc1 c1s 0 pwl(0 0 5n 0 5.05n {vdd_lv*(floor(code/2) - 2*floor(code/4))})
vc0 c0s 0 pwl(0 0 5n 0 5.05n {vdd_lv*(code - 2*floor(code/2))})
rc4 c4s c4 200
rc3 c3s c3 200
rc2 c2s c2 200
rc1 c1s c1 200
rc0 c0s c0 200

ven ens 0 pulse(0 {vdd_lv} 0.1n 50p 50p 4.85n 100u)
ren ens enr 200
xbuf en enr vdd_lv 0 sg13g2_buf_1

.control
set num_threads=1
op
print i(vkick) v(xkick.sink) v(xq.tail) v(xq.dac) i(vvdd) i(vvlv)
foreach trial 18 25 26 27
  alterparam code = $trial
  reset
  tran 2p 40n 0 10p
  let vab = v(a) - v(b)
  meas tran ikick avg i(vkick) from=4n to=4.9n
  meas tran sink max v(xkick.sink) from=0 to=40n
  meas tran swing pp vab from=5.1n to=6n
  meas tran mid pp vab from=18n to=20n
  meas tran final pp vab from=38n to=40n
  echo trial $trial ikick $&ikick swing $&swing mid $&mid final $&final sink $&sink
  wrdata kick_code$trial vab
end
.endc
.end
