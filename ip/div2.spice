.subckt div2 vreg vss in_p in_n out_p out_n ibp

* tail reference
* 50 uA into one 4u/0.5u unit, 14 equal units in each latch tail (0.7 mA)
* the tails use the same unit width as the reference, because the narrow-width shift
* of the threshold otherwise moves the ratio by 20%
xmref ibp ibp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtm tail_m ibp vss vss sg13_lv_nmos w=4u l=0.5u m=14 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmts tail_s ibp vss vss sg13_lv_nmos w=4u l=0.5u m=14 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clock bias
* ac-coupled and re-biased near 0.97 V, so the tail keeps its headroom whatever
* common mode the buffer settles at over the corners
xrb1 vreg clk_bias vss rhigh w=1u l=3u
xrb2 clk_bias vss vss rhigh w=1u l=13u
xcb clk_bias vss cap_cmim w=20u l=20u
xcin_p in_p clk_p cap_cmim w=18u l=18u
xcin_n in_n clk_n cap_cmim w=18u l=18u
* 0.49 pF against about 38 kohm puts the high-pass corner near 9 MHz
xrin_p clk_bias clk_p vss rhigh w=0.5u l=12u
xrin_n clk_bias clk_n vss rhigh w=0.5u l=12u

* master latch, tracks while clk_p is high
* the hold pair is four times the track pair, so hold wins while a slow sine edge
* leaves both latches half on (with equal pairs the loop races below 1.1 GHz)
xmcm_t track_m clk_p tail_m vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcm_h hold_m clk_n tail_m vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmdm_p master_n out_n track_m vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdm_n master_p out_p track_m vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmxm_p master_n master_p hold_m vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmxm_n master_p master_n hold_m vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
* 640 ohm with 0.7 mA gives about 0.45 V single-ended swing
xrlm_p vreg master_p vss rppd w=1u l=2.2u
xrlm_n vreg master_n vss rppd w=1u l=2.2u

* slave latch, tracks while clk_n is high
xmcs_t track_s clk_n tail_s vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcs_h hold_s clk_p tail_s vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmds_p out_n master_p track_s vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmds_n out_p master_n track_s vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmxs_p out_n out_p hold_s vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmxs_n out_p out_n hold_s vss sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xrls_p vreg out_p vss rppd w=1u l=2.2u
xrls_n vreg out_n vss rppd w=1u l=2.2u

* wire loads
cw_clk_p clk_p vss 8f
cw_clk_n clk_n vss 8f
cw_master_p master_p vss 6f
cw_master_n master_n vss 6f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
cw_tail_m tail_m vss 3f
cw_tail_s tail_s vss 3f

.ends div2
