.subckt cml2cmos vdd_dig vss pd in_p in_n out

* input coupling
xcin_p in_p gate_p cap_cmim w=8u l=8u
xcin_n in_n gate_n cap_cmim w=8u l=8u

* sleep header and clamps
* the first stage and keepers sit on head, bodies included, so in sleep none of them sees vdd_dig,
* nothing fights the clamps and out sits low
xmhd head pd vdd_dig vdd_dig sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* head held at vss in sleep, so the header's gate edge cannot pull it below vss when pd falls
xmch head pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 50 fF on head takes the header's gate charge when pd falls, which pulled head below vss
xchead head vss cap_cmim w=6u l=6u
* thick-oxide gate clamps, because the falling divider couples the gates below vss while pd is at vdd_dig.
* they are wide so the coupled current leaves only microvolts on the clamped first-stage outputs
xmcgp gate_p pd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcgn gate_n pd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcfp first_p pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcfn first_n pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* self-biased first stage
* each inverter sits at its own trip point through the feedback resistor,
* so the later stages, at the same p/n ratio, switch at mid-swing
xmp1p first_p gate_p head head sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn1p first_p gate_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf_p first_p gate_p vss rhigh w=0.5u l=30u
xmp1n first_n gate_n head head sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn1n first_n gate_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf_n first_n gate_n vss rhigh w=0.5u l=30u

* cross-coupled keepers
* weak inverters tie the two halves into antiphase, which cancels
* most of the duty error that the self-bias offset leaves
xmpk_p first_n first_p head head sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnk_p first_n first_p vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u
xmpk_n first_p first_n head head sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnk_n first_p first_n vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.07p ad=0.07p ps=1.08u pd=1.08u

* second stage
* the n half drives an equal dummy so both first-stage nodes carry the same load
xmp2p second_p first_p vdd_dig vdd_dig sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn2p second_p first_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2n second_n first_n vdd_dig vdd_dig sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn2n second_n first_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver, sized for about 20 fF of logic load
xmp3 out second_p vdd_dig vdd_dig sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn3 out second_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cw_gate_p gate_p vss 3f
cw_gate_n gate_n vss 3f
cw_first_p first_p vss 3f
cw_first_n first_n vss 3f
cw_second_p second_p vss 3f
cw_second_n second_n vss 3f
cw_out out vss 8f
cw_head head vss 5f

.ends cml2cmos
