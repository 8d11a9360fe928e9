bandgap loop gain by a double-injection probe

.param iload=8m

* supplies
vsup vdd 0 {vdd}
vdig vdd_dig 0 {vdig}
vfs fs_src 0 0
rfs fs_src fast_start 1k
rpd pd 0 1k

* bandgap_cell is not a listed block, so its file is included here
.include ip/bandgap.spice

* bandgap opened between the amplifier output and the follower gate
xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div amp gate bandgap_cell
vinj gate amp dc 0 ac 0
iinj 0 amp dc 0 ac 0

* regulator as the load of vbg, at full load
xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator
iload vreg 0 {iload}

* next stages of the bias outputs
xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
option method=gear
op
let vhigh = v(vdd_dig)
set vhigh = "$&vhigh"

* open filter bypass, then closed, where the filter capacitor loads vbg through the bypass
foreach closed 0 1
  if $closed = 1
    alter vfs dc = $vhigh
  end

  * voltage injection
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 20 1e3 1e10
  let tv = -v(amp)/v(gate)

  * current injection
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 20 1e3 1e10
  let iload = -i(vinj)
  let ti = (1 - iload)/iload
  if $closed = 1
    let tv2 = ac3.tv
  else
    let tv2 = ac1.tv
  end
  let loop = (tv2*ti - 1)/(tv2 + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)

  let dc_db = loop_db[0]
  let ph_cross = 1e30
  meas ac ph_cross find loop_ph when loop_db=0 fall=1
  meas ac f_cross when loop_db=0 fall=1
  if ph_cross < 1e29
    let pm = 180 + ph_cross
    let ugf = f_cross/1e6
    echo "bypass closed $closed:"
    echo "pm_deg = $&pm"
    echo "loop_dc_db = $&dc_db"
    echo "ugf_mhz = $&ugf"
  else
    echo "no unity-gain crossing found with bypass closed $closed"
  end
end
.endc

.end
