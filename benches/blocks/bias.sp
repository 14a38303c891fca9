* bias block: currents, power and start-up
.include header.spice
.include $ROOT/cells/bias.spice

.param tramp=10n
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vlv vlv 0 {vdd_lv}
xbias lna buf dac det kick st2 dac2 vdd 0 bias

* loads: npn diodes for lna and buffer, lv NMOS diodes on 0.5 V for the rest
vmlna lna lnad 0
xqlna lnad lnad 0 0 npn13G2 Nx=1 selft=0
vmbuf buf bufd 0
xqbuf bufd bufd 0 0 npn13G2 Nx=1 selft=0
vhalf half 0 0.5
vmdac dac dacd 0
xndac dacd dacd half 0 sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=4u pd=4u
vmdet det detd 0
xndet detd detd half 0 sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=4u pd=4u
vmkick kick kickd 0
xnkick kickd kickd half 0 sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=4u pd=4u
vmst2 st2 st2d 0
xqst2 st2d st2d 0 0 npn13G2 Nx=1 selft=0
vmdac2 dac2 dac2d 0
xndac2 dac2d dac2d half 0 sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=4u pd=4u

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let p_mw = -i(vsup)*{vdd}*1e3
let isup = -i(vsup)
print i(vmlna) i(vmbuf) i(vmdac) i(vmdet) i(vmkick) isup p_mw

tran 0.1n 200n
let ifin = i(vmlna)[length(i(vmlna))-1]
let vfin = v(vdd)[length(v(vdd))-1]
let vok = v(vdd)/vfin
let err = abs(i(vmlna)/ifin-1)
meas tran t_supply when vok=0.999 rise=1
meas tran t_settle when err=0.05 cross=last
let start_ns_fast = (t_settle - t_supply)*1e9
if start_ns_fast < 0
  let start_ns_fast = 0
end
print ifin start_ns_fast
wrdata fast.txt v(vdd) i(vmlna) v(xbias.nsense) v(xbias.nbase)

alterparam tramp=10u
reset
tran 1n 10.5u
let ifin = i(vmlna)[length(i(vmlna))-1]
let vfin = v(vdd)[length(v(vdd))-1]
let vok = v(vdd)/vfin
let err = abs(i(vmlna)/ifin-1)
meas tran t_supply when vok=0.999 rise=1
meas tran t_settle when err=0.05 cross=last
let start_ns_slow = (t_settle - t_supply)*1e9
if start_ns_slow < 0
  let start_ns_slow = 0
end
print ifin start_ns_slow
.endc
.end
