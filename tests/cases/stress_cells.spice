* core as extracted: flat, renumbered, the tail split into its two fingers
.subckt core vreg vss p n bias
X0 n p x1_tail vss sg13_lv_nmos w=10u l=0.13u ad=1.7p as=1.7p pd=21u ps=21u
X1 p n x1_tail vss sg13_lv_nmos w=10u l=0.13u ad=1.7p as=1.7p pd=21u ps=21u
X2 x1_tail bias vss vss sg13_lv_nmos
+ w=4u l=0.5u ad=0.75p as=1.35p pd=4.4u ps=8.7u
X3 bias bias vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ **FLOATING
X4 x1_tail bias vss vss sg13_lv_nmos w = 4u l=0.5u ad=0.75p as=1.35p pd=4.4u ps=8.7u
X5 vreg bias vss rppd w=1u l=20u
C0 p vss 1.2f
C1 x1_tail vss 0.4f
.ends core
