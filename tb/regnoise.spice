regulator output noise at full load

.param iload=8m

* supplies
* the noise input source needs an ac value, or the operating point of .noise fails to converge
vsup vdd 0 {vdd} ac 1
vdig vdd_dig 0 {vdig}
vfs fast_start 0 0
rpd pd 0 1k

* bandgap and regulator
xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap
xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator

* noiseless full load, so only the regulator and its reference are read
iload vreg 0 {iload}

* next stages of the bias outputs
xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
op
let vrail = v(vreg)
noise v(vreg) vsup lin 1 1e6 1e6
let vn = onoise_spectrum*1e9
if vn > 0
  echo "vn_1mhz_nv = $&vn"
else
  echo "noise analysis gave no output density"
end
echo "vrail_op_v = $&op1.vrail"
.endc

.end
