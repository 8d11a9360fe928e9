regulated rail at full load after a supply ramp

.param load_length=11.3u

* supplies
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.5
vdig vdd_dig 0 {vdig}

* fast_start held low, so the reference settles through the 2 us filter
vfs fs_src 0 0
rfs fs_src fast_start 1k
rpd pd 0 1k

* bandgap and regulator
xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap
xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator

* full load, about 150 ohm
* 9.1u, about 120 ohm, draws about 10 mA, above the quadrature mode's largest load
vmload vreg load_top 0
xload load_top 0 0 rppd w=20u l={load_length}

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
save v(vreg) v(vbg) i(vsup) i(vmload) i(vmvco) i(vmbuf) i(vmdiv)
* the filter settles to 0.1 mV within 30 us at slow_cold
tran 20n 40u 0 100n
meas tran vrail avg v(vreg) from=38u to=40u
meas tran vref avg v(vbg) from=38u to=40u
meas tran isup avg i(vsup) from=38u to=40u
meas tran iload avg i(vmload) from=38u to=40u
meas tran ivco avg i(vmvco) from=38u to=40u
meas tran ibuf avg i(vmbuf) from=38u to=40u
meas tran idiv avg i(vmdiv) from=38u to=40u
let idd = -isup*1e3
let iload_ma = iload*1e3
let ivco_ua = ivco*1e6
let ibuf_ua = ibuf*1e6
let idiv_ua = idiv*1e6
if vrail > 0
  echo "vrail_v = $&vrail"
  echo "vbg_v = $&vref"
  echo "idd_ma = $&idd"
  echo "iload_ma = $&iload_ma"
  echo "ibn_vco_ua = $&ivco_ua"
  echo "ibp_buf_ua = $&ibuf_ua"
  echo "ibp_div_ua = $&idiv_ua"
else
  echo "rail measure failed"
end
.endc

.end
