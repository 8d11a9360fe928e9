.subckt div2 vreg vss in_p in_n out_p out_n master_p master_n ibp

* tail reference
* 50 uA into one 4u/0.5u unit, 14 fingers of that unit in each latch tail (0.7 mA)
* the fingers keep the reference's width, because the narrow-width shift
* of the threshold otherwise moves the ratio by 20%
* the iq_buffer tails mirror this reference as well, so its size must stay
xmref ibp ibp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtm tail_m ibp vss vss sg13_lv_nmos w=56u l=0.5u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u
xmts tail_s ibp vss vss sg13_lv_nmos w=56u l=0.5u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u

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
* the hold pair has four times the track pair's w/l, so hold wins while a slow sine edge
* leaves both latches half on (with equal pairs the loop races below 1.1 GHz)
* pairs and loads have four times the area of the 0.13u first cut, because latch mismatch
* set the i/q phase spread (about 0.55 degrees at 1 sigma then, 0.35 now, slow_hot)
xmcm_t track_m clk_p tail_m vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xmcm_h hold_m clk_n tail_m vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xmdm_p master_n out_n track_m vss sg13_lv_nmos w=12u l=0.26u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xmdm_n master_p out_p track_m vss sg13_lv_nmos w=12u l=0.26u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xmxm_p master_n master_p hold_m vss sg13_lv_nmos w=48u l=0.26u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u
xmxm_n master_p master_n hold_m vss sg13_lv_nmos w=48u l=0.26u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u
* 5.2u rather than 4.4u, because at ff and 125 C the shorter loads left a 0.38 V latch swing
* that never fully switched the iq_buffer pair (0.30 V at the mixer)
* the longer loads still divide 1.05 GHz at slow_hot
xrlm_p vreg master_p vss rppd w=2u l=5.2u
xrlm_n vreg master_n vss rppd w=2u l=5.2u

* slave latch, tracks while clk_n is high
xmcs_t track_s clk_n tail_s vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xmcs_h hold_s clk_p tail_s vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xmds_p out_n master_p track_s vss sg13_lv_nmos w=12u l=0.26u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xmds_n out_p master_n track_s vss sg13_lv_nmos w=12u l=0.26u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xmxs_p out_n out_p hold_s vss sg13_lv_nmos w=48u l=0.26u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u
xmxs_n out_p out_n hold_s vss sg13_lv_nmos w=48u l=0.26u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u
xrls_p vreg out_p vss rppd w=2u l=5.2u
xrls_n vreg out_n vss rppd w=2u l=5.2u

.ends div2
