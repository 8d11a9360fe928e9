.subckt iq_buffer vreg vss in_p in_n out_p out_n en ibp

* enable level shift
* hv inverters on the rail, because en comes from vdd_dig, up to 1.32 V over a 1.15 V rail
xinvn enb en vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp enb en vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufn on enb vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufp on enb vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail
* 22 units of the divider's 4u/0.5u reference give about 1.0 mA, because the tail
* runs at about 0.2 V against the diode's 0.47 V and loses about 9% of the ratio
* its gate stays on the reference line in both modes: a gate switched to vss took
* about 1 pF from the divider's reference when quad_en rose and dropped div_clk cycles
xtail sink ibp vss vss sg13_lv_nmos w=88u l=0.5u ng=22 ad=16.72p as=17.92p pd=92.18u ps=100.48u

* tail switch
* about 20 ohm when on, and its gate slews so the tails come on and off over a few hundred ns
* a step of both tails (1.9 mA) moved the rail by about 0.1 V, because the regulator's loop
* crosses over near 2.5 MHz and its pass device cannot sink
xswitch tail soft sink vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* switch gate slew
* about 1.8 uA from the divider's reference into about 1.4 pF, near 1.3 V/us
* the tail current ramps while the gate passes about 0.3 to 1.0 V, about 250 to 350 ns
* a 0.9 pF gate took the rail to 1.149 V at the fast-and-hot crossing
xcs soft vss cap_cmim w=30u l=30u
xchargeref charge_gate ibp vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xchargeon charge_mirror on charge_gate vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xchargediode charge_mirror charge_mirror vreg vreg sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcharge soft charge_mirror vreg vreg sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdischargeoff soft enb discharge vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdischarge discharge ibp vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input pair
* dc-coupled to the latch, whose high level near the rail holds the tail node up
* 10u/0.13u, because a longer pair lost amplitude at slow_hot (20u/0.26u read 0.295 V
* and 20u/0.18u 0.322 V against 0.339 V at the mixer from a 1.15 V rail)
xinp out_n in_p tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=20.52u
xinn out_p in_n tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=20.52u

* loads
* about 0.94 kohm, for at least 0.34 V amplitude at the mixer from a 1.15 V rail (slow_hot)
* a larger load leaves the tail too little headroom at the low output level
xrlp vreg out_p vss rppd w=2u l=7u
xrln vreg out_n vss rppd w=2u l=7u

* wire loads
cw_in_p in_p vss 5f
cw_in_n in_n vss 5f
cw_tail tail vss 5f
cw_sink sink vss 3f
cw_soft soft vss 3f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f

.ends iq_buffer
