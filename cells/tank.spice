* tank: 7.3 GHz image trap with 3-bit capacitor trim and a mode offset branch
.subckt tank a b trim2 trim1 trim0 shift vss wn=11.35u wshift=1.5u wshift_sw=2u ltank=2n
xln a b coil l={ltank}
* CN puts typ at trim 3, the slow corners at trim 1 and fast_cold at trim 6
xcn a b cap_cmim w={wn} l={wn}

* trim bank, about 135 MHz per step, so that the corners span trims 1 to 6 and a few fF either way still fit
xbit0 a b trim0 vss tank_branch wc=4.18u wsw=6u
xbit1 a b trim1 vss tank_branch wc=5.68u wsw=12u
xbit2 a b trim2 vss tank_branch wc=7.86u wsw=24u

* mode offset
xshift a b shift vss tank_branch wc={wshift} wsw={wshift_sw}
.ends tank

.subckt tank_branch a b on vss wc=4u wsw=10u
xca a pa cap_cmim w={wc} l={wc}
xcb b pb cap_cmim w={wc} l={wc}
* Ron far below the branch reactance
xsw pa on pb vss sg13_lv_nmos w={wsw} l=0.13u ng={wsw/2e-6} as={wsw*0.2u} ad={wsw*0.2u} ps={1.5*wsw} pd={1.5*wsw}
* plates to vss, 50 kohm
xra pa vss vss rppd w=0.5u l=96u
xrb pb vss vss rppd w=0.5u l=96u
.ends tank_branch
