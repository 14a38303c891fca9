* comparator: clocked PMOS-input StrongARM with a set-reset latch
.subckt comparator inp inn clk out vdd_lv vss

* clock inverter
xclkn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp clkb clk vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, on while clk is high
xtail tail clkb vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, inn side narrower for the deliberate offset; 2.4 um2 and 1.9 um2 keep the mismatch part of the
* offset near 4 mV (one sigma, make offset), W/L as at 2u/0.3u so the current and the offset stay
xinp x1 inp tail vdd_lv sg13_lv_pmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Voff about 15 mV with its kickback
xinn x2 inn tail vdd_lv sg13_lv_pmos w=3.2u l=0.6u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u

* regeneration; 0.26 um long, since latch mismatch at 0.13 um added as much offset as the pair
xlatp1 o1 o2 x1 vdd_lv sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatp2 o2 o1 x2 vdd_lv sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatn1 o1 o2 vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatn2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset low while clk is low; the same area as the latch NMOS, whose charge they take at release
xrst1 o1 clkb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst2 o2 clkb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst3 x1 clkb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst4 x2 clkb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters, high while reset
xinvn1 set1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 set1 o1 vdd_lv vdd_lv sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xinvn2 set2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 set2 o2 vdd_lv vdd_lv sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* nand set-reset latch, out = nand(set2, outb)
xnandap1 out set2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandap2 out outb vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandan1 out set2 stacka vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandan2 stacka outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbp1 outb set1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbp2 outb out vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbn1 outb set1 stackb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnandbn2 stackb out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
