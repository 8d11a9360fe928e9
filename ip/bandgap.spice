* the follower gate is a port of its own, so the loop can be opened for a probe
.subckt bandgap_cell vdd vdd_dig vss pd vbg ibn_vco ibp_buf ibp_div hz gate

* brokaw core
* 4 emitters at 40 uA against 32 at 10 uA: 4:1 currents and 1:8 areas give dvbe = vt*ln(32)
* selft=0 on every hbt: self-heating is about 0.1 K here and its model stalls at zero current
xqa1 ca vbg et vss npn13G2 Nx=1 selft=0
xqa2 ca vbg et vss npn13G2 Nx=1 selft=0
xqa3 ca vbg et vss npn13G2 Nx=1 selft=0
xqa4 ca vbg et vss npn13G2 Nx=1 selft=0
xqb1 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb2 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb3 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb4 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb5 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb6 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb7 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb8 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb9 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb10 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb11 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb12 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb13 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb14 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb15 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb16 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb17 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb18 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb19 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb20 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb21 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb22 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb23 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb24 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb25 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb26 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb27 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb28 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb29 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb30 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb31 cb vbg eb vss npn13G2 Nx=1 selft=0
xqb32 cb vbg eb vss npn13G2 Nx=1 selft=0
* dvbe over r1 sets 10 uA in the wide side
xr1 eb et vss rppd w=2u l=68.6u
* r2/r1 sets vbg at its own zero-tc value, about 1.047 V with this kit
xr2 et vss vss rppd w=2u l=47.6u

* collector cascodes
* hold both collectors near vbg so vce stays at or below 1.0 V
xmcb md vcas cb vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmca1 hz vcas ca vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmca2 hz vcas ca vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmca3 hz vcas ca vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmca4 hz vcas ca vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* error amplifier
* 1:4 mirror compares the collector currents, hz is the high-impedance output
* low-voltage cascodes hold both sides at one vds, because the output side alone used to follow vdd
xmpd ad md vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpdc md vpm ad vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpo1 ao md vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpo2 ao md vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpo3 ao md vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpo4 ao md vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpoc1 hz vpm ao vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpoc2 hz vpm ao vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpoc3 hz vpm ao vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmpoc4 hz vpm ao vdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror cascode gate
* a resistor-fed diode from vdd, so the gate is there before the cell runs and cannot hold it off
xmpm vpm vpm vdd vdd sg13_hv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrpm vpm pmfoot vss rhigh w=1u l=250u
* foot switch, about 1 kohm against the 250 kohm of xrpm
xmpmf pmfoot pdb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole of the cell loop, 2 pF
xcc hz vss cap_cmim w=36.5u l=36.5u

* output follower and v-to-i
* vbg over rvi sets the 50 uA bias, so the follower drain current is the near-ztat reference
* wide follower keeps its vgs low, so hz stays 0.78 V below vdd at 3.0 V for the mirror and its cascode
xmf pz gate vbg vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrvi vbg vss vss rppd w=1u l=80u

* pmos bias mirror, 25 uA units
xmz1 pz pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmz2 pz pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cascode bias
* vpc hangs one weak diode below vdd, so the output mirrors keep one vds at any supply.
* its sink is a plain copy of pz, never a cascoded branch, which could hold the bias off
xmpb1 pb pz vdd vdd sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnb pb pb vss vss sg13_hv_nmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsk vpc pb vss vss sg13_hv_nmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpc vpc vpc vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ibp_buf source
* cascoded outputs hold within 0.03%/V from 3.0 to 3.6 V
xmbuf1 sbuf pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbuf2 sbuf pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbufc1 ibp_buf vpc sbuf vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbufc2 ibp_buf vpc sbuf vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ibp_div source
xmdiv1 sdiv pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdiv2 sdiv pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdivc1 ibp_div vpc sdiv vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdivc2 ibp_div vpc sdiv vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* feed of the nmos mirror
xmfd1 sfd pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfd2 sfd pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfdc1 nd vpc sfd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfdc2 nd vpc sfd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* nmos mirror and ibn_vco sink
* low overdrive keeps the sink saturated with ibn_vco down to 0.4 V
xmnd1 nd nd vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmnd2 nd nd vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmvco1 ibn_vco nd vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmvco2 ibn_vco nd vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* collector cascode gate
* 25 uA into twice rvi puts vcas one vgs above vbg, the diode runs at the density of xmca
xmcs vcas pz vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcd vcas vcas rc vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrc1 rc rc2 vss rppd w=1u l=80u
xrc2 rc2 vss vss rppd w=1u l=80u

* start-up
* the kick is released by a copy of the core's own current, because any bias current alone
* can also flow in a state where the core is still off
xmkp kick md vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* about 2 uA against the 10 uA copy
xmkn kick vdd knfoot vss sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sleep switch on pdb, which pd alone sets, because with the latch on their gates this sink
* and the foot switch let the operating point search stay in the zero-current state
xmknf knfoot pdb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsu hz kick vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pd level shifter from vdd_dig, no static current
xmpdi pdb pd vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndi pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wide pull-downs against long pull-ups, because the pull-downs see only vdig at slow_cold
xmpla awake pd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmplb sleep pdb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmppa awake sleep vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmppb sleep awake vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer for the pull-up gates, because the latch's own high side is too weak to hold them off
* while the operating point is found
xmadp awake_drive sleep vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmadn awake_drive sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sleep switches
* mirror, bias and start-up gates to vdd, so every pmos of the cell is off
xmsmd md awake_drive vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspz pz awake_drive vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspc vpc awake_drive vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmskk kick awake_drive vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* follower gate, cascode bias and collector-cascode gate to vss
xmsgt gate sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspb pb sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmscs vcas sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimates
cw_vbg vbg vss 30f
cw_hz hz vss 10f
cw_md md vss 10f
cw_pz pz vss 20f
cw_nd nd vss 15f
cw_vcas vcas vss 10f
cw_ad ad vss 10f
cw_ao ao vss 15f
cw_vpm vpm vss 15f
cw_vpc vpc vss 20f
cw_pb pb vss 5f
cw_kick kick vss 5f
cw_awake awake vss 10f
cw_sleep sleep vss 10f
cw_awake_drive awake_drive vss 10f
cw_ibn ibn_vco vss 20f
cw_ibpb ibp_buf vss 20f
cw_ibpd ibp_div vss 20f

.ends bandgap_cell

.subckt bandgap vdd vdd_dig vss pd vbg ibn_vco ibp_buf ibp_div
xcell vdd vdd_dig vss pd vbg ibn_vco ibp_buf ibp_div hz hz bandgap_cell
.ends bandgap
