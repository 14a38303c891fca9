* bias start-up: 10 ns and 10 us supply ramps
.param tramp=10n
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xbias lna buf dac det kick st2 dac2 vdd 0 bias

* loads: the consumers' reference diodes
vsense_lna lna lna_diode 0
xq_lna lna_diode lna_diode lna_emitter 0 npn13G2 Nx=1 selft=0
xr_lna lna_emitter 0 0 rppd w=1u l=5.3u
vsense_buf buf buf_diode 0
xq_buf buf_diode buf_diode buf_emitter 0 npn13G2 Nx=1 selft=0
xr_buf buf_emitter 0 0 rppd w=1u l=6.6u
vsense_dac dac dac_diode 0
xn_dac dac_diode dac_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense_det det det_diode 0
xn_det det_diode det_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense_kick kick kick_diode 0
xn_kick kick_diode kick_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsense_st2 st2 st2_diode 0
xq_st2 st2_diode st2_diode st2_emitter 0 npn13G2 Nx=1 selft=0
xr_st2 st2_emitter 0 0 rppd w=0.5u l=15u
vsense_dac2 dac2 dac2_diode 0
xn_dac2 dac2_diode dac2_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vsense_lna) i(vsense_dac)

* fast ramp
tran 0.1n 200n
let valid = v(vdd) / v(vdd)[length(v(vdd)) - 1]
let error = abs(i(vsense_lna) / i(vsense_lna)[length(i(vsense_lna)) - 1] - 1)
meas tran supply_valid when valid=0.999 rise=1
meas tran settled when error=0.05 cross=last
let start_fast = (settled - supply_valid) * 1e9
if start_fast < 0
  let start_fast = 0
end
set fast_ns = "$&start_fast"

* slow ramp
alterparam tramp=10u
reset
tran 1n 10.2u
let valid = v(vdd) / v(vdd)[length(v(vdd)) - 1]
let error = abs(i(vsense_lna) / i(vsense_lna)[length(i(vsense_lna)) - 1] - 1)
meas tran supply_valid when valid=0.999 rise=1
meas tran settled when error=0.05 cross=last
let start_slow = (settled - supply_valid) * 1e9
if start_slow < 0
  let start_slow = 0
end

echo "start_ns = $fast_ns"
echo "start_ns = $&start_slow"
.endc
.end
