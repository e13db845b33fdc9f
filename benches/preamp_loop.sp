* Comparator auto-zero loop gain
* The comparator is rebuilt here from its own helper cells so that a loop
* probe can sit between each first-stage output and its auto-zero switch.

.include spice/comparator.spice

vdd vdd 0 {vdd}

* bench sink standing in for the bias block, 5 uA from ibp
isink ibp 0 5u

* integrator output at the reset level, behind the OTA output impedance
vin in_s 0 0.5
rin in_s in 2k
cin in 0 1p

* var reference behind its pin network
vvar var_s 0 0.3
rvar var_s var 1k
cvar var 0 10p

* auto-zero closed, ctsel high, strobe low, powered up
vaz az_s 0 {vdd}
raz az_s az 100
vct ct_s 0 {vdd}
rct ct_s ctsel 100
vstb stb_s 0 0
rstb stb_s stb 100
vpd pd_s 0 0
rpd pd_s pd 100

xlogic az ctsel stb pd azg ctp ctn stbb pdb settled vdd 0 comparator_logic
xbias ibp pd pdb nbias vdd 0 comparator_bias
xinput in var x ctp ctn 0 comparator_input
xref xr 0 comparator_refcap
xpre x xr o1a o1b ibp nbias vdd 0 comparator_preamp
xamp o1a o1b o2a o2b ibp vdd 0 comparator_stage2
xlatch o2a o2b stbb la lb vdd 0 comparator_latch
xreg la lb settled pd out vdd 0 comparator_register

* start the output register cleared, not balanced
.nodeset v(xreg.q)=0 v(xreg.qb)={vdd}

* differential probe, voltage in series and current into the driven side
via o1a ya dc 0 ac 0
vib o1b yb dc 0 ac 0 180
iia 0 o1a dc 0 ac 0
iib 0 o1b dc 0 ac 0 180
xaza ya x azg 0 comparator_azswitch
xazb yb xr azg 0 comparator_azswitch

.control
set num_threads=1
save v(o1a) v(o1b) v(ya) v(yb) i(via) i(vib) v(x) v(xr) v(o2a) v(o2b) i(vdd)

* report the operating point
op
let vx_op = v(x)
let vo_op = v(o1a)
let vo2_op = v(o2a)
let idd_ua = -i(vdd) * 1e6
echo "x_op_v = $&vx_op"
echo "o1_op_v = $&vo_op"
echo "o2_op_v = $&vo2_op"
echo "idd_static_ua = $&idd_ua"

* inject voltage
alter via acmag = 1
alter vib acmag = 1
ac dec 40 1k 10g
let tv = -(v(o1a) - v(o1b)) / (v(ya) - v(yb))

* inject current
alter via acmag = 0
alter vib acmag = 0
alter iia acmag = 1
alter iib acmag = 1
ac dec 40 1k 10g
let iy = i(via) - i(vib)
let ix = 2 - iy
let ti = ix / iy

* combine the two
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
let dc_gain_db = tdb[0]
echo "loop_dc_gain_db = $&dc_gain_db"
meas ac ugf_hz when tdb = 0 fall = 1
meas ac ph_ugf find tph at = ugf_hz
let pm = 180 + ph_ugf
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc
.end
