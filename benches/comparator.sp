* comparator: offset by slow ramp, decision delay, a low output at 10 mV either side, and offset in a trial
* a signoff deck: models, corner, seed and cells come from outside it

* the clock driver and the output's load, sized as the kit's sg13g2_buf_1
.subckt drive_buf x a vdd_lv vss
xn0 n1 a vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xn1 x n1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xp1 x n1 vdd_lv vdd_lv sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xp0 n1 a vdd_lv vdd_lv sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
.ends drive_buf

.option method=gear reltol=1e-4
* ramp from -10 mV at 0.5 mV per 4 ns clock, to 65 mV at 600 ns: offsets of either sign and mismatch
.param cm=0.35 start=-0.010 slope=0.125e6
* a trial as the logic runs it: 100 MHz, hold released at the edge at 12 ns, decision at 42 ns
.param release=12n decide=42n

vvlv vdd_lv 0 {vdd_lv}

* run controls, changed between runs by alter
vrampon rampon 0 1
vlevel level 0 0
vtrial trial 0 0
vclocked clocked 0 1

* inp like env (follower and its cap), inn like held (a floating cap behind the switch)
binp inpsrc 0 v = {cm} + v(rampon)*({start} + {slope}*time) + (1-v(rampon))*(1-v(trial))*(v(level) - 0.020*u(13n-time))
+ + v(trial)*v(level)*u(time-{release}-2n)
vinn innsrc 0 {cm}
rinp inpsrc inp 1k
xcinp inp 0 cap_cmim w=16u l=16u
rinn innsrc inn 10k
xcinn inn 0 cap_cmim w=14u l=14u

* clock from a standard cell, 250 MHz, rising at 2 ns + k*4 ns; in a trial 100 MHz, rising at 2 ns + k*10 ns
vclk fast 0 pulse(0 {vdd_lv} 1.97n 40p 40p 1.96n 4n)
vclkt slow 0 pulse(0 {vdd_lv} 1.97n 40p 40p 4.96n 10n)
bclk clkin 0 v = (1-v(trial))*v(fast) + v(trial)*v(slow)*(v(clocked) + (1-v(clocked))*u(time-{decide}+1n))
rclk clkin clkr 150
xclk clk clkr vdd_lv 0 drive_buf

xdut inp inn clk out vdd_lv 0 comparator
xload outbuf out vdd_lv 0 drive_buf

* the detector's hold switch, open but for the trial; the track line falls about 70 ps after
* the comparator's clock rises, as at the top level
vtrack trackpulse 0 pwl(0 {vdd_lv} {release+35p} {vdd_lv} {release+95p} 0)
btrack trackin 0 v = v(trial)*v(trackpulse)
rtrack trackin trackr 150
xtrack track trackr vdd_lv 0 drive_buf
xhold inp track inn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
tran 20p 600n
* after the first decision: the latch starts from its operating point, which may be high
meas tran tfirst when v(out)=0.6 rise=1 td=4n
let edge = floor((tfirst - 2n)/4n)*4n + 2n
* start and slope as in .param above; the first edge after the crossing, less half a step
let voff_mv = (-0.010 + 0.125e6*edge)*1000 - 0.25
print voff_mv
meas tran kick_max max v(inn) from=10n to=600n
meas tran kick_min min v(inn) from=10n to=600n
let kick_mv = (kick_max - kick_min)*1000
print kick_mv
meas tran icomp avg i(vvlv) from=2n to=42n
alter vrampon dc=0
* kept as variables: the vectors of this plot are out of reach once the next tran runs
* 10 mV: the latch's kickback moves the undriven input by up to 5 mV before the next edge
let above = voff_mv/1000 + 0.010
let below = voff_mv/1000 - 0.010
set above_v = $&above
set below_v = $&below
alter vlevel dc=$above_v
tran 10p 18n
meas tran tclk when v(clk)=0.6 rise=4
meas tran tdec when v(out)=0.6 rise=1
let delay_ps = (tdec - tclk)*1e12
print delay_ps
alter vlevel dc=$below_v
tran 10p 18n
meas tran outlow max v(out) from=14n to=18n
print outlow

* a trial: the hold opens at 12 ns, inp steps 2 ns later, and the comparator decides at 42 ns after two
* more clocks; the step that reads grows is found by halving
alter vtrial dc=1
alter rinn 1e12
set low_v = -0.010
set high_v = 0.060
repeat 9
  let step = ($low_v + $high_v)/2
  set step_v = $&step
  alter vlevel dc=$step_v
  tran 10p 46n
  meas tran verdict find v(out) at=45n
  if verdict > 0.6
    set high_v = $step_v
  else
    set low_v = $step_v
  end
end
let voff_trial_mv = ($low_v + $high_v)*500
print voff_trial_mv

* the held node at the decision against the level it tracked, then without the clocks before the decision:
* the difference is the comparator's own kick, the rest is the hold switch
meas tran tracked find v(inp) at=11.9n
meas tran decided find v(inn) at=41.95n
let held_error_mv = (decided - tracked)*1000
print held_error_mv
set held_error_v = $&held_error_mv
alter vclocked dc=0
tran 10p 46n
meas tran tracked find v(inp) at=11.9n
meas tran decided find v(inn) at=41.95n
let kick_held_mv = $held_error_v - (decided - tracked)*1000
print kick_held_mv
.endc
.end
