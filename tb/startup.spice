rail start-up from a discharged state

.param ramp=1e-6
.param t_3v={ramp*3.0/vdd}
.param t_fall={t_3v + 2.5u}
.param t_stop={t_fall + 8u}
.param edge=1n

* supply ramp from 0 V
vsup vsrc 0 pwl(0 0 {ramp} {vdd})
rsup vsrc vdd 0.5
vdig vdd_dig 0 {vdig}

* fast_start high from the supply reaching 3.0 V until 2.5 us later
vfs fs_src 0 pwl(0 0 {t_3v} 0 {t_3v+edge} {vdig} {t_fall} {vdig} {t_fall+edge} 0)
rfs fs_src fast_start 1k
rpd pd 0 1k

* bandgap and regulator
xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap
xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator

* load, full (about 150 ohm), above the quadrature mode's largest (about 120 ohm) or 1 mA (about 1.2 kohm)
.param load_length=11.3u
xload vreg 0 0 rppd w=20u l={load_length}

* next stages of the bias outputs
xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* every node discharged
.ic v(vdd)=0 v(vreg)=0 v(vbg)=0 v(ibn_vco)=0 v(ibp_buf)=0 v(ibp_div)=0
.ic v(xbg.hz)=0 v(xbg.xcell.md)=0 v(xbg.xcell.pz)=0 v(xbg.xcell.kick)=0 v(xbg.xcell.vcas)=0 v(xbg.xcell.nd)=0
.ic v(xbg.xcell.ad)=0 v(xbg.xcell.ao)=0 v(xbg.xcell.vpm)=0 v(xbg.xcell.vpc)=0 v(xbg.xcell.pb)=0
.ic v(xreg.fb)=0 v(xreg.xcell.pg)=0 v(xreg.xcell.vref)=0 v(xreg.xcell.ok)=0 v(xreg.xcell.pb)=0 v(xreg.xcell.swon)=0

* step limited to a five-hundredth of the ramp, and 2 ns at most on the fast ramp
.tran 1n {t_stop} 0 {max(ramp/500, 2n)} uic

.control
set num_threads=1
option method=gear
save v(vreg) v(vbg)

* full load, about 10 mA, then 1 mA
* the light load matters most: in the macro the core draws its current only once its bias has come up,
* and a full-load resistor from time zero holds the rail down while the pass gate is still uncontrolled
foreach length 11.3u 9.1u 92.3u
  alterparam load_length = $length
  reset
  run
  let tend = time[length(time)-1]
  let tavg = tend - 4u
  let vrail = 0
  let vpeak = 0
  let vbg_end = 0
  meas tran vrail avg v(vreg) from=$&tavg to=$&tend
  meas tran vpeak max v(vreg)
  meas tran vbg_end avg v(vbg) from=$&tavg to=$&tend
  echo "load length $length:"
  if vrail > 0
    echo "vrail_v = $&vrail"
    echo "vrail_peak_v = $&vpeak"
    echo "vbg_v = $&vbg_end"
  else
    echo "rail measure failed"
  end
  destroy all
end
.endc

.end
