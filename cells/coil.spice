* coil: lumped on-chip inductor, Q of 10 at 6 GHz
.subckt coil p n l=1n
* series loss sized for Q = 10 at 6 GHz; a model of the coil's metal, not a kit resistor
lcoil p mid {l}
rloss mid n {2*3.14159265*6e9*l/10}
.ends coil
