* detector: preamp, envelope follower and track/hold for the trap calibration
* Stage 3 and the followers are switched off by enable after lock. Stages 1 and 2 stay biased, because the
* first stage's input is what a and b see, and its Miller part follows the second stage's input.
.subckt detector a b track enable env held ib vdd_lv vss

* base bias replica
xqref ib ib tailref vss npn13G2 Nx=1 selft=0
xrref tailref vss vss rppd w=0.5u l=19u
xcvb ib vss cap_cmim w=10u l=10u

* While stage 3 is off, this sink draws about 1.1 uA from ib at typ (0.80 to 1.33 uA over the corners) in place
* of stage 3's base current, 0.73 uA at typ (0.27 to 1.62 uA). ib sets stage 1's bias, and stage 1's input is
* what a and b see. Without the sink ib rises 7.7 mV at lock at typ (2.6 to 17.8 mV), and with it ib moves by
* -3.8 mV at typ (-10.4 to +7.3 mV).
xsink_ib ib enable sink_ib vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsink_ib sink_ib vss vss rhigh w=0.5u l=260u

* input coupling, small and equal to load the trap little
xcina a base1p cap_cmim w=3.8u l=3.8u
xcinb b base1n cap_cmim w=3.8u l=3.8u
xrb1p ib base1p vss rppd w=0.5u l=19u
xrb1n ib base1n vss rppd w=0.5u l=19u

* stage 1, 0.27 mA
xq1p coll1p base1p tail1 vss npn13G2 Nx=1 selft=0
xq1n coll1n base1n tail1 vss npn13G2 Nx=1 selft=0
xrt1 tail1 vss vss rppd w=2u l=3.8u
xrl1p vdd_lv coll1p vss rppd w=1u l=3u
xrl1n vdd_lv coll1n vss rppd w=1u l=3u

* interstage coupling
xcc2p coll1p base2p cap_cmim w=5.7u l=5.7u
xcc2n coll1n base2n cap_cmim w=5.7u l=5.7u
xrb2p ib base2p vss rppd w=0.5u l=19u
xrb2n ib base2n vss rppd w=0.5u l=19u

* stage 2, 0.33 mA
xq2p coll2p base2p tail2 vss npn13G2 Nx=1 selft=0
xq2n coll2n base2n tail2 vss npn13G2 Nx=1 selft=0
xrt2 tail2 vss vss rppd w=2u l=3u
xrl2p vdd_lv coll2p vss rppd w=1u l=2.6u
xrl2n vdd_lv coll2n vss rppd w=1u l=2.6u

* interstage coupling
xcc3p coll2p base3p cap_cmim w=5.7u l=5.7u
xcc3n coll2n base3n cap_cmim w=5.7u l=5.7u
xrb3p ib base3p vss rppd w=0.5u l=19u
xrb3n ib base3n vss rppd w=0.5u l=19u

* stage 3, 0.6 mA; selft=0 since it idles at zero current after lock, where self-heating stalls
xq3p coll3p base3p tail3 vss npn13G2 Nx=1 selft=0
xq3n coll3n base3n tail3 vss npn13G2 Nx=1 selft=0
* the switch's 15 ohm is taken off the tail resistor (2.2 um long without it)
xrt3 tail3 foot3 vss rppd w=4u l=1.95u
xon3 foot3 enable vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=53.4u pd=53.4u
xrl3p vdd_lv coll3p vss rppd w=2u l=4.2u
xrl3n vdd_lv coll3n vss rppd w=2u l=4.2u

* follower bias, 0.96 of vdd_lv
xrefa vdd_lv vfollow vss rhigh w=0.5u l=1.7u
xrefb vfollow vss vss rhigh w=0.5u l=42u
xcef vfollow vss cap_cmim w=10u l=10u
xcc4p coll3p followp cap_cmim w=5.7u l=5.7u
xcc4n coll3n followm cap_cmim w=5.7u l=5.7u
xrfp vfollow followp vss rhigh w=0.5u l=20u
xrfn vfollow followm vss rhigh w=0.5u l=20u

* envelope followers, full wave
xqfp vdd_lv followp env vss npn13G2 Nx=1 selft=0
xqfn vdd_lv followm env vss npn13G2 Nx=1 selft=0
xcenv env vss cap_cmim w=16u l=16u
xrdis env footf vss rppd w=0.5u l=12u
xonf footf enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.1 kohm against 6 kohm

* track and hold
* 1 um, so that the comparator's clock kick of about 25 mV, 5 ns before release, settles to under 1.5 mV
xnhold env track held vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchold held vss cap_cmim w=14u l=14u
.ends detector
