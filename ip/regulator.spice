* the divider tap and the amplifier input are ports of their own, so the loop can be opened for a probe
.subckt regulator_cell vdd vdd_dig vss vbg fast_start pd vreg fb sense

* reference filter
* 100 kohm and 20 pF give 2 us at typical
xrf vbg vref vss rhigh w=1u l=73u
xcf vref vss cap_cmim w=115u l=116u

* filter bypass
* 10 kohm in series keeps the filter capacitor from loading the bandgap output directly,
* which rang the bandgap loop, and the bypass time constant is still about 0.25 us
xrsw vbg bypass vss rppd w=1u l=38.3u
xmsw bypass swon vref vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* level shifter from vdd_dig
xmip fsb fast_start vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin fsb fast_start vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wide pull-downs against long pull-ups, because the pull-downs see only vdig at slow_cold
xmla swoff fast_start vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlb swon fsb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa swoff swon vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb swon swoff vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias from vbg
* 8 to 15 uA over the corners, and none until vbg is up
xmb pb vbg sb vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrb sb vss vss rppd w=1u l=96u
xmpbd pb pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tail, two bias units
xmt1 tail pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmt2 tail pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* input pair
* pmos pair keeps working with both inputs at 0 V during power-up
* large area for low flicker noise and offset
xmifb f1 sense tail vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmiref f2 vref tail vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* nmos bias
xmnf1 vbn pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnf2 vbn pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnbd1 vbn vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnbd2 vbn vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcf vcn pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcd vcn vcn vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* folded branches, two bias units a sink
xms1a f1 vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1b f1 vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2a f2 vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2b f2 vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc1 o1 vcn f1 vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc2 pg vcn f2 vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml1 o1 o1 vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2 pg o1 vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pass device
* 300 um carries 8 mA with the gate still at 1.3 V at slow_hot and 3.0 V
xmp1 vreg pg vdd vdd sg13_hv_pmos w=75u l=0.5u as=25.5p ad=25.5p ps=150.68u pd=150.68u
xmp2 vreg pg vdd vdd sg13_hv_pmos w=75u l=0.5u as=25.5p ad=25.5p ps=150.68u pd=150.68u
xmp3 vreg pg vdd vdd sg13_hv_pmos w=75u l=0.5u as=25.5p ad=25.5p ps=150.68u pd=150.68u
xmp4 vreg pg vdd vdd sg13_hv_pmos w=75u l=0.5u as=25.5p ad=25.5p ps=150.68u pd=150.68u

* miller compensation
* 5.4 pF puts the crossover near 2.5 MHz, below the rail pole at 1 mA
xcm pg vreg cap_cmim w=60u l=60u

* pass gate hold
* with every node discharged the pass gate starts at 0 V, so xmpu holds it at vdd until the bias current flows
xmok ok pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* weak pull-down, about 2 uA, with its sleep switch on pdb as in the bandgap's start-up
xmokn ok vdd okfoot vss sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoknf okfoot pdb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpu pg ok vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pd level shifter from vdd_dig, as for fast_start
xmpdi pdb pd vdd_dig vdd_dig sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndi pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpla awake pd vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmplb sleep pdb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmppa awake sleep vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmppb sleep awake vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* buffer for the bias pull-up, as in the bandgap
xmadp awake_drive sleep vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmadn awake_drive sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sleep switches
* bias gate to vdd turns off every bias branch, ok to vss sets the pass gate hold as at power-up
xmspb pb awake_drive vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsok ok sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* rail discharge, about 2.8 kohm at slow_hot, so 105 pF falls to 10% within 0.7 us and to 1% within 1.25 us
xmdis vreg sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback divider
* seven units over one scale the 1.047 V reference to 1.197 V
xrt vreg fb vss rppd w=2u l=57.4u
xrb1 fb d1 vss rppd w=2u l=57.4u
xrb2 d1 d2 vss rppd w=2u l=57.4u
xrb3 d2 d3 vss rppd w=2u l=57.4u
xrb4 d3 d4 vss rppd w=2u l=57.4u
xrb5 d4 d5 vss rppd w=2u l=57.4u
xrb6 d5 d6 vss rppd w=2u l=57.4u
xrb7 d6 vss vss rppd w=2u l=57.4u

* rail decoupling, 105 pF
xcr1 vreg vss cap_cmim w=100u l=100u
xcr2 vreg vss cap_cmim w=100u l=100u
xcr3 vreg vss cap_cmim w=100u l=100u
xcr4 vreg vss cap_cmim w=100u l=100u
xcr5 vreg vss cap_cmim w=100u l=100u
xcr6 vreg vss cap_cmim w=100u l=100u
xcr7 vreg vss cap_cmim w=100u l=100u

* wire load estimates
cw_vref vref vss 20f
cw_pg pg vss 50f
cw_fb fb vss 10f
cw_swon swon vss 10f
cw_tail tail vss 10f
cw_vreg vreg vss 200f
cw_awake awake vss 10f
cw_sleep sleep vss 10f
cw_awake_drive awake_drive vss 10f

.ends regulator_cell

.subckt regulator vdd vdd_dig vss vbg fast_start pd vreg
xcell vdd vdd_dig vss vbg fast_start pd vreg fb fb regulator_cell
.ends regulator
