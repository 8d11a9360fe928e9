rail and bias currents against the supply, 3.0 and 3.6 V

* supplies
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vdig vdd_dig 0 {vdig}

* fast_start held low
vfs fs_src 0 0
rfs fs_src fast_start 1k
rpd pd 0 1k

* bandgap and regulator
xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap
xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator

* full load, about 150 ohm
xload vreg 0 0 rppd w=20u l=11.3u

* next stages of the bias outputs, each through an ammeter
vmvco vreg vco_src 0
xvco ibn_vco ibn_vco vco_src vco_src sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmbuf ibp_buf buf_in 0
xbuf buf_in buf_in 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vmdiv ibp_div div_in 0
xdiv div_in div_in 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
option method=gear
dc vsup 3.0 3.6 0.6

* both ends must be solved with the cell running
let points = length(v(vreg))
let vbg_low = v(vbg)[0]
let vbg_high = v(vbg)[1]
if points <> 2
  echo "line sweep failed"
else
  if vbg_low < 0.9 or vbg_high < 0.9
    echo "line sweep found the bandgap off"
  else
    let dv = v(vdd)[1] - v(vdd)[0]
    let rail_low = v(vreg)[0]
    let rail_high = v(vreg)[1]
    let rail_line = (rail_high - rail_low)/dv*1e3

    let vco_low = i(vmvco)[0]*1e6
    let vco_high = i(vmvco)[1]*1e6
    let buf_low = i(vmbuf)[0]*1e6
    let buf_high = i(vmbuf)[1]*1e6
    let div_low = i(vmdiv)[0]*1e6
    let div_high = i(vmdiv)[1]*1e6
    * each current's change in %/V of the mean of its two ends
    let vco_line = abs(200*(vco_high - vco_low)/(vco_high + vco_low)/dv)
    let buf_line = abs(200*(buf_high - buf_low)/(buf_high + buf_low)/dv)
    let div_line = abs(200*(div_high - div_low)/(div_high + div_low)/dv)
    let bias_line = max(vco_line, max(buf_line, div_line))

    echo "vrail_3v0_v = $&rail_low"
    echo "vrail_3v6_v = $&rail_high"
    echo "vbg_3v0_v = $&vbg_low"
    echo "vbg_3v6_v = $&vbg_high"
    echo "ibn_vco_3v0_ua = $&vco_low"
    echo "ibn_vco_3v6_ua = $&vco_high"
    echo "ibp_buf_3v0_ua = $&buf_low"
    echo "ibp_buf_3v6_ua = $&buf_high"
    echo "ibp_div_3v0_ua = $&div_low"
    echo "ibp_div_3v6_ua = $&div_high"
    echo "ibn_vco_line_pct_v = $&vco_line"
    echo "ibp_buf_line_pct_v = $&buf_line"
    echo "ibp_div_line_pct_v = $&div_line"
    echo "rail_line_mv_v = $&rail_line"
    echo "bias_line_pct_v = $&bias_line"
  end
end
.endc

.end
