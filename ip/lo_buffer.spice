.subckt lo_buffer vreg vss in_p in_n lo_p lo_n ibp

* tail mirror, 40:1 from the 50 uA reference
xdiode ibp ibp vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtail tail ibp vss vss sg13_lv_nmos w=160u l=0.5u ng=20 ad=30.4p as=32.8p pd=167.6u ps=184.2u

* input common mode
* 0.9 V keeps at least 0.15 V across the tail at every corner
xrtop vreg vcm vss rppd w=0.5u l=29u
xrbot vcm vss vss rppd w=0.5u l=88u
xcvcm vcm vss cap_cmim w=25.8u l=25.8u

* ac coupling from the tank
* the shunt caps and the pair's gates roughly halve the tank swing, so the gate
* stays under 1.25 V at 0.5 V tank amplitude, and each tank node sees only 0.15 pF
xcinp in_p gp cap_cmim w=14.1u l=14.1u
xcinn in_n gn cap_cmim w=14.1u l=14.1u
* 10.8u leaves out about 75 fF, the gate capacitance that the larger pair adds
xcshp gp vss cap_cmim w=10.8u l=10.8u
xcshn gn vss cap_cmim w=10.8u l=10.8u
xrinp vcm gp vss rhigh w=0.5u l=18u
xrinn vcm gn vss rhigh w=0.5u l=18u

* input pair
* four times the area of a 20u/0.13u pair halves its offset,
* which sets the duty cycle of the divider's clock and so the i/q phase
xinp lo_n gp tail vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xinn lo_p gn tail vss sg13_lv_nmos w=40u l=0.26u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* loads
* 250 ohm gives 0.5 V single-ended swing at 2 mA
xrlp vreg lo_p vss rppd w=4u l=3.6u
xrln vreg lo_n vss rppd w=4u l=3.6u

* wire loads
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_tail tail vss 20f
cw_lop lo_p vss 40f
cw_lon lo_n vss 40f

.ends lo_buffer
