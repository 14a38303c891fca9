* ratnotch top level: analog core with its standard-cell drivers, and the calibration logic

* core: every analog block, and the kit standard cells between them and the logic; a and b are trap 1's ends,
* c and d trap 2's
.subckt ratnotch_core rfin rfout a b trim2 trim1 trim0 wide set4 set3 set2 set1 set0 setb4 setb3 setb2 setb1
+ setb0 set_kick set_track set_clk set_clk_en set_detector_en grows vdd vdd_lv vss

* RF path
xlna rfin a ib_lna vdd vss lna
* trap 1: a 1.5 um offset branch, on in deep mode, lifts it a little in wide mode; CN 11.35 um with that
* branch on puts its deep notch on trap 2's
xtank a b trim_b2 trim_b1 trim_b0 shift_trap1 vss tank wn=11.35u wshift=1.5u wshift_sw=2u
xqcell a b code4 code3 code2 code1 code0 ib_dac vdd_lv vss qcell
xstage2 b c ib_st2 vdd vss stage2
* trap 2: a 7 um offset branch, on in wide mode only, lowers it below the deep mode's 30 dB edge; above the
* image the chain's own roll-off already holds 30 dB, so the offset goes below it (design review R50)
xtank2 c d trim2_bank2 trim1_bank2 trim0_bank2 shift_trap2 vss tank wn=11.41u wshift=7u wshift_sw=16u
xqcell2 c d codeb4 codeb3 codeb2 codeb1 codeb0 ib_dac2 vdd_lv vss qcell
xbuffer d rfout ib_buf vdd vss buffer

* calibration loop
xkick b kick ib_kick vdd_lv vss kick
xdetector a b track detector_en env held ib_det vdd_lv vss detector
xcomparator env held clk_cmp verdict vdd_lv vss comparator
xbias ib_lna ib_buf ib_dac ib_det ib_kick ib_st2 ib_dac2 vdd vss bias

* drivers from the logic, placed beside the blocks they drive
xdrive4 code4 set4 vdd_lv vss sg13g2_buf_1
xdrive3 code3 set3 vdd_lv vss sg13g2_buf_1
xdrive2 code2 set2 vdd_lv vss sg13g2_buf_1
xdrive1 code1 set1 vdd_lv vss sg13g2_buf_1
xdrive0 code0 set0 vdd_lv vss sg13g2_buf_1
xdriveb4 codeb4 setb4 vdd_lv vss sg13g2_buf_1
xdriveb3 codeb3 setb3 vdd_lv vss sg13g2_buf_1
xdriveb2 codeb2 setb2 vdd_lv vss sg13g2_buf_1
xdriveb1 codeb1 setb1 vdd_lv vss sg13g2_buf_1
xdriveb0 codeb0 setb0 vdd_lv vss sg13g2_buf_1
xdrive_kick kick set_kick vdd_lv vss sg13g2_buf_1
xdrive_track track set_track vdd_lv vss sg13g2_buf_1
xdrive_detector detector_en set_detector_en vdd_lv vss sg13g2_buf_1
xdrive_trim2 trim_b2 trim2 vdd_lv vss sg13g2_buf_1
xdrive_trim1 trim_b1 trim1 vdd_lv vss sg13g2_buf_1
xdrive_trim0 trim_b0 trim0 vdd_lv vss sg13g2_buf_1
* Trap 2's bank gets its own drivers. On shared lines the switches' gate capacitance carried trap 1's swing
* (0.38 V on a trim line at 7.3 GHz) into trap 2 and bypassed its notch.
xdrive_bank2_trim2 trim2_bank2 trim2 vdd_lv vss sg13g2_buf_1
xdrive_bank2_trim1 trim1_bank2 trim1 vdd_lv vss sg13g2_buf_1
xdrive_bank2_trim0 trim0_bank2 trim0 vdd_lv vss sg13g2_buf_1
xreceive grows verdict vdd_lv vss sg13g2_buf_1

* mode: wide moves trap 2 well below the image and trap 1 a little above it
xdrive_shift1 shift_trap1 wide vdd_lv vss sg13g2_inv_1
xdrive_shift2 shift_trap2 wide vdd_lv vss sg13g2_buf_1

* comparator clock, gated by the logic once locked; the latch passes whole pulses only
xgate_clk clk_gated set_clk set_clk_en vdd_lv vss sg13g2_lgcp_1
xdrive_clk clk_cmp clk_gated vdd_lv vss sg13g2_buf_2

* pads and the kit's 2 kV ESD diodes on the RF ports
* The kit's bondpad cell carries no capacitance, so each pad gets its own: 80 um square on TopMetal2,
* 3.2 aF/um2 and 31 aF/um of edge from the extraction rules, about 31 fF. The diodes add about 21 fF (to
* vdd) and 33 fF (to vss) from the kit's own models.
xesd_rfin_vdd vdd rfin vss diodevdd_2kv
xesd_rfin_vss vdd rfin vss diodevss_2kv
xpad_rfin rfin vss cap_cmim w=4.5u l=4.5u
xesd_rfout_vdd vdd rfout vss diodevdd_2kv
xesd_rfout_vss vdd rfout vss diodevss_2kv
xpad_rfout rfout vss cap_cmim w=4.5u l=4.5u

* estimated wire loads
* RF routing on the top metals, from the extraction rules (area plus both edges)
* pad to the LNA and buffer to pad, 100 um of 10 um TopMetal2 at 0.095 fF/um
xw_rfin rfin vss cap_cmim w=2.5u l=2.5u
xw_rfout rfout vss cap_cmim w=2.5u l=2.5u
* a: LL's and LN's leads to the core, 200 um of 4 um TopMetal1 at 0.097 fF/um
xw_a a vss cap_cmim w=3.55u l=3.55u
* b: LN's lead and the taps to stage 2, kick and detector, 150 um at 0.097 fF/um
xw_b b vss cap_cmim w=3.07u l=3.07u
* LN's two leads side by side for 100 um at 5 um spacing, 0.03 fF/um across the trap
xw_ab a b cap_cmim w=1.3u l=1.3u
* c, d and c-d: trap 2 is drawn as trap 1, with stage 2's load coil at c and the buffer's tap at d
xw_c c vss cap_cmim w=3.55u l=3.55u
xw_d d vss cap_cmim w=3.07u l=3.07u
xw_cd c d cap_cmim w=1.3u l=1.3u

* logic lines on metal 2 to 4 at 0.1 fF/um
* code lines, about 150 um from the logic to the DAC
xw_code4 code4 vss cap_cmim w=3.6u l=3.6u
xw_code3 code3 vss cap_cmim w=3.6u l=3.6u
xw_code2 code2 vss cap_cmim w=3.6u l=3.6u
xw_code1 code1 vss cap_cmim w=3.6u l=3.6u
xw_code0 code0 vss cap_cmim w=3.6u l=3.6u
* trap 2's code lines, about 250 um to the far DAC: 25 fF
xw_codeb4 codeb4 vss cap_cmim w=4.03u l=4.03u
xw_codeb3 codeb3 vss cap_cmim w=4.03u l=4.03u
xw_codeb2 codeb2 vss cap_cmim w=4.03u l=4.03u
xw_codeb1 codeb1 vss cap_cmim w=4.03u l=4.03u
xw_codeb0 codeb0 vss cap_cmim w=4.03u l=4.03u
* trim inputs, about 250 um on to the second bank's drivers (25 fF), and 100 um from them to the bank (10 fF)
xw_trim2 trim2 vss cap_cmim w=4.03u l=4.03u
xw_trim1 trim1 vss cap_cmim w=4.03u l=4.03u
xw_trim0 trim0 vss cap_cmim w=4.03u l=4.03u
xw_bank2_trim2 trim2_bank2 vss cap_cmim w=2.53u l=2.53u
xw_bank2_trim1 trim1_bank2 vss cap_cmim w=2.53u l=2.53u
xw_bank2_trim0 trim0_bank2 vss cap_cmim w=2.53u l=2.53u
* mode lines: 300 um from the pad-side receiver to the drivers (30 fF), 100 um on to each bank (10 fF)
xw_wide wide vss cap_cmim w=4.42u l=4.42u
xw_shift1 shift_trap1 vss cap_cmim w=2.53u l=2.53u
xw_shift2 shift_trap2 vss cap_cmim w=2.53u l=2.53u
* kick, hold, detector enable and comparator clock lines, about 100 um
xw_kick kick vss cap_cmim w=3u l=3u
xw_track track vss cap_cmim w=3u l=3u
xw_clk clk_cmp vss cap_cmim w=3u l=3u
xw_detector detector_en vss cap_cmim w=3u l=3u
* comparator output back to the logic, about 150 um
xw_verdict grows vss cap_cmim w=3.6u l=3.6u
* bias lines, about 300 um each; the cells carry none of their own
xw_ib_lna ib_lna vss cap_cmim w=5u l=5u
xw_ib_buf ib_buf vss cap_cmim w=5u l=5u
xw_ib_dac ib_dac vss cap_cmim w=5u l=5u
xw_ib_det ib_det vss cap_cmim w=5u l=5u
xw_ib_kick ib_kick vss cap_cmim w=5u l=5u
xw_ib_st2 ib_st2 vss cap_cmim w=5u l=5u
xw_ib_dac2 ib_dac2 vss cap_cmim w=5u l=5u
.ends ratnotch_core

* whole IP: the core and the logic; the model cal_sar_logic (d_cosim on the built search) comes with the deck
.subckt ratnotch rfin rfout clk rst_n trim2 trim1 trim0 wide cal_done cal_err code4 code3 code2 code1 code0
+ vdd vdd_lv vss
xcore rfin rfout a b trim2 trim1 trim0 wide_locked set4 set3 set2 set1 set0 setb4 setb3 setb2 setb1 setb0
+ set_kick set_track clk_logic set_clk_en set_detector_en grows vdd vdd_lv vss ratnotch_core

* pad-side receivers
xclk_in clk_pad clk vdd_lv vss sg13g2_buf_2
xrst_in rst_sync rst_n vdd_lv vss sg13g2_buf_1
xwide_in wide_in wide vdd_lv vss sg13g2_buf_1

* The traps' mode lines follow the pin only from cal_done on, so the search always runs in the deep state and
* the pin may change at any time after lock with no new search. The gate is combinational: the logic's clock
* stops at lock, so a line that the logic registered would not follow a later change. cal_done falls with
* rst_n, so a new search again starts in the deep state.
xmode_gate wide_locked wide_in done_int vdd_lv vss sg13g2_and2_1
* cal_done from the logic to the gate beside the pad receivers, about 100 um (10 fF)
xw_done_int done_int vss cap_cmim w=2.53u l=2.53u

* the logic's own clock, gated by the logic once locked; the comparator's gate takes the same clock
* The gate is held open while rst_n is low. The logic's enable leaves d_cosim low until the logic has seen a
* clock edge, so a gate on the enable alone never opened.
xopen_logic clk_logic_en set_logic_clk_en rst_sync vdd_lv vss sg13g2_nand2b_1
xgate_logic clk_logic clk_pad clk_logic_en vdd_lv vss sg13g2_lgcp_1
* gated clock beside the logic, about 50 um (5 fF), and the gate's enable beside the gate, about 20 um (2 fF)
xw_clk_logic clk_logic vss cap_cmim w=1.77u l=1.77u
xw_clk_logic_en clk_logic_en vss cap_cmim w=1.1u l=1.1u

* logic boundary; bridge delays stand for the flip-flops' clock-to-output time
* The logic reads the pin only at lock, for trap 2's offset; the two offsets are equal, so trap 2's code is
* the same in both modes and a later change of the pin needs none.
aread [wide_in grows rst_sync clk_logic] [d_wide d_grows d_rst d_clk] read_logic
.model read_logic adc_bridge in_low={0.5*vdd_lv} in_high={0.5*vdd_lv} rise_delay=20p fall_delay=20p
alogic [d_wide d_grows d_rst d_clk]
+ [d_logic_clk_en d_codeb4 d_codeb3 d_codeb2 d_codeb1 d_codeb0 d_detector_en d_clk_en d_err d_done d_track
+ d_kick d_code4 d_code3 d_code2 d_code1 d_code0] cal_sar_logic
awrite [d_code4 d_code3 d_code2 d_code1 d_code0 d_codeb4 d_codeb3 d_codeb2 d_codeb1 d_codeb0 d_kick d_track
+ d_done d_err d_clk_en d_detector_en d_logic_clk_en]
+ [set4 set3 set2 set1 set0 setb4 setb3 setb2 setb1 setb0 set_kick set_track done_int err_int set_clk_en
+ set_detector_en set_logic_clk_en] write_logic
.model write_logic dac_bridge out_low=0 out_high={vdd_lv} out_undef={0.5*vdd_lv} t_rise=60p t_fall=60p

* flags and code out
xout_done cal_done done_int vdd_lv vss sg13g2_buf_1
xout_err cal_err err_int vdd_lv vss sg13g2_buf_1
xout4 code4 set4 vdd_lv vss sg13g2_buf_1
xout3 code3 set3 vdd_lv vss sg13g2_buf_1
xout2 code2 set2 vdd_lv vss sg13g2_buf_1
xout1 code1 set1 vdd_lv vss sg13g2_buf_1
xout0 code0 set0 vdd_lv vss sg13g2_buf_1
.ends ratnotch
