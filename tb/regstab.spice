regulator loop gain by a double-injection probe

.param iload=8m

* supplies
vsup vdd 0 {vdd}
vdig vdd_dig 0 {vdig}
vfs fast_start 0 0
rpd pd 0 1k

* bandgap
xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap

* regulator_cell is not a listed block, so its file is included here
.include ip/regulator.spice

* regulator opened between the divider tap and the amplifier input
xreg vdd vdd_dig 0 vbg fast_start pd vreg tap sense regulator_cell
vinj sense tap dc 0 ac 0
iinj 0 tap dc 0 ac 0

* load
iload vreg 0 {iload}

* next stages of the bias outputs
xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set num_threads=1
option method=gear

* voltage injection
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 1e3 1e10
let tv = -v(tap)/v(sense)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1e3 1e10
let iload = -i(vinj)
let ti = (1 - iload)/iload
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

let dc_db = loop_db[0]
let ph_cross = 1e30
meas ac ph_cross find loop_ph when loop_db=0 fall=1
meas ac f_cross when loop_db=0 fall=1
if ph_cross < 1e29
  let pm = 180 + ph_cross
  echo "pm_deg = $&pm"
  echo "loop_dc_db = $&dc_db"
  let ugf = f_cross/1e6
  echo "ugf_mhz = $&ugf"
else
  echo "no unity-gain crossing found"
end
.endc

.end
