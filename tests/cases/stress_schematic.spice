.subckt core vreg vss p n bias
xm1 p n tail vss sg13_lv_nmos w=10u l=0.13u ad=1.7p as=1.7p pd=21u ps=21u
xm2 n p tail vss sg13_lv_nmos w=10u l=0.13u ad=1.7p as=1.7p pd=21u ps=21u
xm3 tail bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=8.8u ps=17.4u
xm4 bias bias vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr1 vreg bias vss rppd w=1u l=20u
.ends core
