* corner header at a cold temperature
.temp -20
.param vdd=1.35
