gaurix rail through both quad_en edges, reference, regulator and iq_buffers with the rest of the rail load
.include tb/mixer_load.spice

* supplies through their own source resistance, as in the macro bench
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vdigital digital_source 0 {vdig}
rdigital digital_source vdd_dig 1
rfast fast_start 0 1k
rpd pd 0 1k

* quad_en high from 40 ns to 900 ns
vquad quad_source 0 pwl(0 0 40n 0 40.1n {vdig} 900n {vdig} 900.1n 0)
rquad quad_source quad_en 1k

xbandgap vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap
xregulator vdd vdd_dig 0 vbg fast_start pd vreg regulator

* vco core: its bias input as in the macro and its rail current in an rppd of about 520 ohm
* at typ (2.3 mA, the core's tail at code 8), because an oscillating core costs minutes a microsecond
xvco_bias ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcore_load vreg 0 0 rppd w=5u l=10u

* lo buffer with its inputs at a still tank
rtank tank vreg 1k
xbuffer vreg 0 tank tank buffer_p buffer_n ibp_buf lo_buffer
xmixer buffer_p buffer_n 0 mixer_lo_load

* divider: its reference diode, which the iq_buffer tails mirror, its two 0.7 mA tails in an rppd
* of about 860 ohm, and its latch outputs held at their high and low levels, because a divider
* with a still clock runs free as a ring and costs as much as an oscillating core. The converters
* draw from vdd_dig alone and are left out, since a still input makes them ring
xdivider_ref ibp_div ibp_div 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdivider_load vreg 0 0 rppd w=2u l=6.6u
vlatch_high latch_high 0 1.14
vlatch_low latch_low 0 0.77
rdiv_p latch_high div_p 600
rdiv_n latch_low div_n 600
rdivq_p latch_high divq_p 600
rdivq_n latch_low divq_n 600

* both iq_buffers at their mixer loads
xbuffer_i vreg 0 div_p div_n lo_i_p lo_i_n quad_en ibp_div iq_buffer
xbuffer_q vreg 0 divq_p divq_n lo_q_p lo_q_n quad_en ibp_div iq_buffer
xmixer_i lo_i_p lo_i_n 0 mixer_lo_load
xmixer_q lo_q_p lo_q_n 0 mixer_lo_load

* wire loads between blocks, as in the macro
cw_vbg vbg 0 20f
cw_vreg vreg 0 150f
cw_bias_div ibp_div 0 15f

.option method=gear

.control
set num_threads=1
save v(vreg) v(quad_en) i(vsupply)
tran 1n 1.8u 0 2n
let rail = v(vreg)
let enable = v(quad_en)
let supply = -i(vsupply)
write toggle_rail.raw rail enable supply
.endc
.end
