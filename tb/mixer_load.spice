.subckt mixer_lo_load lo_p lo_n vss
* lo port of a double-balanced mixer: four switch gates, each 10u/0.13u
xm1 d1 lo_p s1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xm2 d2 lo_n s1 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xm3 d1 lo_n s2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xm4 d2 lo_p s2 vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
* if and rf ports held at their bias through the mixer's own loads
rif1 d1 vss 2k
rif2 d2 vss 2k
rrf1 s1 vss 2k
rrf2 s2 vss 2k
cw_lo_p lo_p vss 30f
cw_lo_n lo_n vss 30f
.ends mixer_lo_load

.subckt logic_clock_load clk vdd_dig vss
* div_clk fans out to the counter clock gate and the synchroniser flops
xp1 out clk vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn1 out clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw_out out vss 5f
cw_clk clk vss 15f
.ends logic_clock_load
