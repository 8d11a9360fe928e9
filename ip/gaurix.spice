.subckt gaurix vdd vdd_dig vss vtune fast_start quad_en pd code0 code1 code2 code3 tank_p tank_n ct lo_p lo_n div_clk lo_i_p lo_i_n lo_q_p lo_q_n
xbandgap vdd vdd_dig vss pd vbg ibn_vco ibp_buf ibp_div bandgap
xregulator vdd vdd_dig vss vbg fast_start pd vreg regulator
xcore vreg vss tank_p tank_n ct vtune code0 code1 code2 code3 ibn_vco vco_core
xbuffer vreg vss tank_p tank_n lo_p lo_n ibp_buf lo_buffer
xdivider vreg vss lo_p lo_n div_p div_n divq_p divq_n ibp_div div2
xconverter vdd_dig vss pd div_p div_n div_clk cml2cmos

* quadrature outputs, slave latch in phase and master latch in quadrature
xbuffer_i vreg vss div_p div_n lo_i_p lo_i_n quad_en ibp_div iq_buffer
xbuffer_q vreg vss divq_p divq_n lo_q_p lo_q_n quad_en ibp_div iq_buffer
* equal load on the master latch for the converter on the slave
xconverter_dummy vdd_dig vss pd divq_p divq_n dummy_clk cml2cmos

* estimated wire loads between blocks
cw_vbg vbg vss 20f
cw_vreg vreg vss 150f
cw_bias_vco ibn_vco vss 15f
cw_bias_buf ibp_buf vss 15f
cw_bias_div ibp_div vss 15f
cw_tank_p tank_p vss 25f
cw_tank_n tank_n vss 25f
cw_div_p div_p vss 10f
cw_div_n div_n vss 10f
cw_divq_p divq_p vss 10f
cw_divq_n divq_n vss 10f
* the logic's clock load on the real converter, so the dummy's output stage rings no higher
cw_dummy_clk dummy_clk vss 20f
.ends gaurix
