regulated rail at full load after a supply ramp

* supplies
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.5
vdig vdd_dig 0 {vdig}

* fast_start held low, so the reference settles through the 2 us filter
vfs fs_src 0 0
rfs fs_src fast_start 1k

* bandgap and regulator
xbg vdd 0 vbg ibn_vco ibp_buf ibp_div bandgap
xreg vdd vdd_dig 0 vbg fast_start vreg regulator

* full load, about 150 ohm
xload vreg 0 0 rppd w=20u l=11.3u

* next stages of the bias outputs
xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
option method=gear
save v(vreg) v(vbg) i(vsup)
* the filter settles to 0.1 mV within 30 us at slow_cold
tran 20n 40u 0 100n
meas tran vrail avg v(vreg) from=38u to=40u
meas tran vref avg v(vbg) from=38u to=40u
meas tran isup avg i(vsup) from=38u to=40u
let idd = -isup*1e3
if vrail > 0
  echo "vrail_v = $&vrail"
  echo "vbg_v = $&vref"
  echo "idd_ma = $&idd"
else
  echo "rail measure failed"
end
.endc

.end
