.subckt vco_core vreg vss p n ct vtune code0 code1 code2 code3 ibn

* cross-coupled pair
* 192u keeps gm*rp/2 above 3 at slow_hot and code 15
xm1 p n vss vss sg13_lv_nmos w=192u l=0.13u ng=32 ad=36.5p as=38.3p pd=204.2u ps=216.8u
xm2 n p vss vss sg13_lv_nmos w=192u l=0.13u ng=32 ad=36.5p as=38.3p pd=204.2u ps=216.8u

* reference mirror
* 8u/0.5u is the tail unit, 50 uA each
xref ibn ibn vreg vreg sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 5 kohm with 2 pF to the rail filters reference noise above 16 MHz and lets
* pb recover within 20 ns from the rail's dip when the tank starts
xrbias ibn pb vss rppd w=1u l=19u
xcbias pb vreg cap_cmim w=36.5u l=36.5u

* tail
* 34 units (1.7 mA) at code 0 and 1.25 units a code step, so the swing
* follows the loss that rises with the bank capacitance
* hv leg switches, because their gates sit on codeb
xtail0 ct pb vreg vreg sg13_lv_pmos w=272u l=0.5u ng=34 ad=51.7p as=54.1p pd=285.3u ps=301.9u
xtail1 leg0 pb vreg vreg sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xlegsw0 ct codeb0 leg0 vreg sg13_hv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtail2 leg1 pb vreg vreg sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xlegsw1 ct codeb1 leg1 vreg sg13_hv_pmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xtail3 leg2 pb vreg vreg sg13_lv_pmos w=40u l=0.5u ng=4 ad=7.6p as=10.2p pd=41.52u ps=62.12u
xlegsw2 ct codeb2 leg2 vreg sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p as=10.2p pd=41.52u ps=62.12u
xtail4 leg3 pb vreg vreg sg13_lv_pmos w=80u l=0.5u ng=10 ad=15.2p as=17.6p pd=83.04u ps=99.64u
xlegsw3 ct codeb3 leg3 vreg sg13_hv_pmos w=80u l=0.45u ng=10 ad=15.2p as=17.6p pd=83.04u ps=99.64u

* switch gate level
* 25 uA into 41 kohm of rppd puts the on-state gates at 0.95 V, a ratio of vbg
* over rppd, so they stay well below the rail's 1.25 V top plus its ripple
xlevel vsw pb vreg vreg sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrsw vsw vss vss rppd w=1u l=156u
xcsw vsw vss cap_cmim w=20u l=20u

* code level shift
* hv inverters and leg switches, because ct's ripple lifts codeb above the rail
* through the leg switches
* the buffer pmos is lv: an hv one with under 1 V of gate drive from vsw and
* its bulk on the rail took over 100 ns to turn the bit-3 switch on at slow_cold,
* and the lv one keeps its worst pair (drain to bulk) at 1.27 V from a 1.25 V rail
xinvn0 codeb0 code0 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp0 codeb0 code0 vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufn0 sel0 codeb0 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufp0 sel0 codeb0 vsw vreg sg13_lv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xinvn1 codeb1 code1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp1 codeb1 code1 vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufn1 sel1 codeb1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufp1 sel1 codeb1 vsw vreg sg13_lv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xinvn2 codeb2 code2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp2 codeb2 code2 vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufn2 sel2 codeb2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufp2 sel2 codeb2 vsw vreg sg13_lv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xinvn3 codeb3 code3 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp3 codeb3 code3 vreg vreg sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbufn3 sel3 codeb3 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufp3 sel3 codeb3 vsw vreg sg13_lv_pmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* off-state plate bias
* half of codeb, so an off bit's plates sit near 0.6 V and an on bit's at 0 V
xrtop0 codeb0 plate0 vss rhigh w=0.5u l=37u
xrbot0 plate0 vss vss rhigh w=0.5u l=37u
xrtop1 codeb1 plate1 vss rhigh w=0.5u l=37u
xrbot1 plate1 vss vss rhigh w=0.5u l=37u
xrtop2 codeb2 plate2 vss rhigh w=0.5u l=37u
xrbot2 plate2 vss vss rhigh w=0.5u l=37u
xrtop3 codeb3 plate3 vss rhigh w=0.5u l=37u
xrbot3 plate3 vss vss rhigh w=0.5u l=37u

* capacitor bank
* 0.37 pF a side for the lsb (0.18 pF differential), binary in area
* switch width doubles with the bit, 32u keeps the lsb branch q near 50
* the 20 kohm gate resistors let each switch gate follow its drain ripple
* 40 kohm plate resistors settle the bottom plates within 120 ns
* an off bit's plates ride on 0.6 V, so its switch never sees a positive vgs
* or a forward junction at the negative peak
* 1u pull-downs on the switch gate take an on bit's plates from 0.6 V to 0 V
* within 10 ns, because through the plate resistors a bit switched on during
* calibration took about 300 ns to reach its capacitance
xcbp0 p bp0 cap_cmim w=15.66u l=15.66u
xcbn0 n bn0 cap_cmim w=15.66u l=15.66u
xrsel0 sel0 gate0 vss rhigh w=0.5u l=7u
xsw0 bp0 gate0 bn0 vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xrbp0 bp0 plate0 vss rhigh w=0.5u l=14u
xrbn0 bn0 plate0 vss rhigh w=0.5u l=14u
xpdp0 bp0 gate0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdn0 bn0 gate0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbp1 p bp1 cap_cmim w=22.15u l=22.15u
xcbn1 n bn1 cap_cmim w=22.15u l=22.15u
xrsel1 sel1 gate1 vss rhigh w=0.5u l=7u
xsw1 bp1 gate1 bn1 vss sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.2p as=14.6p pd=67.04u ps=83.64u
xrbp1 bp1 plate1 vss rhigh w=0.5u l=14u
xrbn1 bn1 plate1 vss rhigh w=0.5u l=14u
xpdp1 bp1 gate1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdn1 bn1 gate1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbp2 p bp2 cap_cmim w=31.32u l=31.32u
xcbn2 n bn2 cap_cmim w=31.32u l=31.32u
xrsel2 sel2 gate2 vss rhigh w=0.5u l=7u
xsw2 bp2 gate2 bn2 vss sg13_lv_nmos w=128u l=0.13u ng=16 ad=24.3p as=26.7p pd=134.1u ps=150.7u
xrbp2 bp2 plate2 vss rhigh w=0.5u l=14u
xrbn2 bn2 plate2 vss rhigh w=0.5u l=14u
xpdp2 bp2 gate2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdn2 bn2 gate2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbp3 p bp3 cap_cmim w=44.29u l=44.29u
xcbn3 n bn3 cap_cmim w=44.29u l=44.29u
xrsel3 sel3 gate3 vss rhigh w=0.5u l=7u
xsw3 bp3 gate3 bn3 vss sg13_lv_nmos w=256u l=0.13u ng=32 ad=48.6p as=51p pd=268.2u ps=284.8u
xrbp3 bp3 plate3 vss rhigh w=0.5u l=14u
xrbn3 bn3 plate3 vss rhigh w=0.5u l=14u
xpdp3 bp3 gate3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdn3 bn3 gate3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fixed tank capacitance
* two plates in opposite directions keep the tank symmetric
* centres the band between 960 MHz at the slow corners and 850 MHz at fast_cold on the extracted core,
* whose wiring adds about 0.3 pF across the tank
xcfix1 p n cap_cmim w=36.4u l=36.4u
xcfix2 n p cap_cmim w=36.4u l=36.4u

* varactor centring
* 25 uA into 24 kohm of rppd gives 0.6 V that follows vbg, not the rail
xvref vr6 pb vreg vreg sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrvref vr6 vss vss rppd w=1u l=92u
xcvref vr6 vss cap_cmim w=25.8u l=25.8u
* about 6 uA a 4u finger holds the follower at threshold, so vsd sits 0.6 V
* minus one vth and the steep part of the c-v curve stays at 0.6 V tuning
* the 1:4 sink and four fingers give 25 uA, so vsd recovers from the varactors'
* rectified charge at start-up within about 30 ns
xfolbias fb pb vreg vreg sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsinkd fb fb vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=1.9p pd=21.36u ps=10.76u
xsink vsd fb vss vss sg13_lv_nmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xfol vreg vr6 vsd vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=4.24p as=3.04p pd=26.12u ps=17.52u
* vsd carries the second-harmonic current of both varactors
xcvsd vsd vss cap_cmim w=44.7u l=44.7u

* varactors
* the 2.8 pF coupling caps keep the gate within 1.25 V of vss at
* 1.0 V tuning and 0.5 V tank swing, and give 2.5 lsb of range
* the gate's mean drops about 60 mV as the tank starts, because the varactor's
* charge is convex, and 1.4 kohm gate resistors bring it back within about 30 ns
* for about 6% of tank loss
xccp p gp cap_cmim w=42.9u l=42.9u
xccn n gn cap_cmim w=42.9u l=42.9u
xrgp vtune gp vss rhigh w=1u l=1u
xrgn vtune gn vss rhigh w=1u l=1u
xvarp vsd gp vsd vss sg13_lv_nmos w=600u l=0.5u ng=120 ad=114p as=116p pd=645.6u ps=656.2u
xvarn vsd gn vsd vss sg13_lv_nmos w=600u l=0.5u ng=120 ad=114p as=116p pd=645.6u ps=656.2u

.ends vco_core
