* Integrator loop gain, Tian two-injection probe
.include spice/integrator.spice
.include spice/ota.spice
.include spice/tgate.spice

* One static switch configuration of the integrator with its bench surroundings.
* The enables are tied to vdd or ground, and sens joins the sensor to s.
.subckt ota_loop_config out fb vdd sq=0 svcm=0 tvcm=0 tn=0 rst=0 cm=0 l1vr=0 l1vss=0 r1vcm=0 r1s=0 l2vr=0 l2vss=0 r2vcm=0 r2s=0 sens=0
xdut s fb out vcm vr ibp pd g_sq g_svcm g_tvcm g_tn g_rst g_cm g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss g_r2vcm g_r2s vcm vcm vdd 0 integrator

* static enables
vsq g_sq 0 {sq*vdd}
vsvcm g_svcm 0 {svcm*vdd}
vtvcm g_tvcm 0 {tvcm*vdd}
vtn g_tn 0 {tn*vdd}
vrst g_rst 0 {rst*vdd}
vgcm g_cm 0 {cm*vdd}
vl1vr g_l1vr 0 {l1vr*vdd}
vl1vss g_l1vss 0 {l1vss*vdd}
vr1vcm g_r1vcm 0 {r1vcm*vdd}
vr1s g_r1s 0 {r1s*vdd}
vl2vr g_l2vr 0 {l2vr*vdd}
vl2vss g_l2vss 0 {l2vss*vdd}
vr2vcm g_r2vcm 0 {r2vcm*vdd}
vr2s g_r2s 0 {r2s*vdd}
vpd pd 0 0

* bias stand-in, 10 uA sink until the bias block is placed
ibias ibp 0 10u

* VCM reservoir stand-in, 40 pF
vcmsrc vcmsrc 0 {vdd*5/18}
rcm vcmsrc vcm 1k
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27

* reference pin, 1 kohm and 10 pF
vrsrc vrsrc 0 0.3
rvr vrsrc vr 1k
xcvr vr 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* comparator input stand-in, 1 pF
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sensor with its 10 pF shunt, off-chip, joined to s through the top-level switch
vsens g_sens 0 {sens*vdd}
xsens cxb s g_sens vdd 0 tgate wn=4 wp=8
ccx 0 cxb {cx}
cshunt cxb 0 10p

* Give the floating capacitive nodes a DC path for the operating point: bench-only 1 Gohm
* resistors to fb (n, q) and to vcm (sensor plate, v3). Their corners sit below 100 Hz, and a
* larger value loses to the pA switch and gate leakage and leaves the OTA railed.
rdcn xdut.n fb 1e9
rdcq xdut.q fb 1e9
rdcx cxb vcm 1e9
rdcv3 xdut.v3 vcm 1e9
.ends ota_loop_config

vdd vdd 0 {vdd}

* Each configuration is built twice, once with voltage and once with current injection,
* so that one AC run gives both probe measurements.

* reset, P1 with C2 shorted
xrv arv brv vdd ota_loop_config sq=1 tvcm=1 cm=1 rst=1 l1vr=1 r1vcm=1 l2vss=1 r2vcm=1
vprv brv arv dc 0 ac 1
xri ari bri vdd ota_loop_config sq=1 tvcm=1 cm=1 rst=1 l1vr=1 r1vcm=1 l2vss=1 r2vcm=1
vpri bri ari dc 0
ipri 0 bri dc 0 ac 1

* sample P1, sensor on s
xsv asv bsv vdd ota_loop_config sq=1 tvcm=1 cm=1 l1vr=1 r1vcm=1 l2vss=1 r2vcm=1 sens=1
vpsv bsv asv dc 0 ac 1
xsi asi bsi vdd ota_loop_config sq=1 tvcm=1 cm=1 l1vr=1 r1vcm=1 l2vss=1 r2vcm=1 sens=1
vpsi bsi asi dc 0
ipsi 0 bsi dc 0 ac 1

* convert P1, C1 and C1+dC on s
xcv acv bcv vdd ota_loop_config sq=1 tvcm=1 cm=1 l1vss=1 r1s=1 l2vr=1 r2s=1
vpcv bcv acv dc 0 ac 1
xci aci bci vdd ota_loop_config sq=1 tvcm=1 cm=1 l1vss=1 r1s=1 l2vr=1 r2s=1
vpci bci aci dc 0
ipci 0 bci dc 0 ac 1

* hold, P2 with the loop closed through C3
xhv ahv bhv vdd ota_loop_config svcm=1 tn=1 l1vr=1 r1vcm=1 l2vss=1 r2vcm=1
vphv bhv ahv dc 0 ac 1
xhi ahi bhi vdd ota_loop_config svcm=1 tn=1 l1vr=1 r1vcm=1 l2vss=1 r2vcm=1
vphi bhi ahi dc 0
iphi 0 bhi dc 0 ac 1

* open-loop OTA gain at both output extremes
* The output is held by a 1 Gohm loop through a level shift, and 1 uF grounds inn for AC.
.subckt ota_loop_gain out vdd shift=0
xamp inp inn out ibp 0 vdd 0 ota
vinp inp 0 dc {vdd*5/18} ac 1
ibias ibp 0 10u
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vshift out outs {shift}
rdc outs inn 1e9
cac inn 0 1u
.ends ota_loop_gain

xglo outlo vdd ota_loop_gain shift=0
xghi outhi vdd ota_loop_gain shift={1.2-vdd*5/18}

.save v(arv) v(brv) v(ari) i(vprv) i(vpri)
.save v(asv) v(bsv) v(asi) i(vpsv) i(vpsi)
.save v(acv) v(bcv) v(aci) i(vpcv) i(vpci)
.save v(ahv) v(bhv) v(ahi) i(vphv) i(vphi)
.save v(outlo) v(outhi)

.control
set num_threads=1

* solve the two injections for the loop gain of each configuration
* The out side is taken as k*v(fb) behind za and the fb side as zb, and the loop gain is -k*zb/(za+zb).
ac dec 40 10 1g
foreach c r s c h
  let va1 = v(a{$c}v)
  let vb1 = v(b{$c}v)
  let i1 = -i(vp{$c}v)
  let v2 = v(a{$c}i)
  let i2 = -i(vp{$c}i)
  let det = v2*i1 - vb1*i2
  let k = (i1*v2 - va1*i2)/det
  let za = v2/det
  let zb = vb1/i1
  let loop_{$c} = -k*zb/(za+zb)
  let mag_{$c} = db(loop_{$c})
  let ph_{$c} = 180/pi*cph(loop_{$c})
  meas ac ugf_{$c} when mag_{$c}=0 fall=1
  meas ac phu_{$c} find ph_{$c} when mag_{$c}=0 fall=1
end

* write each configuration's loop gain for the plots
wrdata ota_loop_gain.txt mag_r ph_r mag_s ph_s mag_c ph_c mag_h ph_h

* report each configuration
let pm = 180 + phu_r
let f = ugf_r/1e6
echo "pm_reset_deg = $&pm"
echo "ugf_reset_mhz = $&f"
let pm_deg = pm
let pm = 180 + phu_s
let f = ugf_s/1e6
echo "pm_sample_deg = $&pm"
echo "ugf_sample_mhz = $&f"
if pm lt pm_deg
  let pm_deg = pm
end
let pm = 180 + phu_c
let f = ugf_c/1e6
echo "pm_convert_deg = $&pm"
echo "ugf_convert_mhz = $&f"
if pm lt pm_deg
  let pm_deg = pm
end
let pm = 180 + phu_h
let f = ugf_h/1e6
echo "pm_hold_deg = $&pm"
echo "ugf_hold_mhz = $&f"
if pm lt pm_deg
  let pm_deg = pm
end
echo "pm_deg = $&pm_deg"

* read the OTA gain at both output levels
meas ac a0_lo find vdb(outlo) at=10
meas ac a0_hi find vdb(outhi) at=10
echo "ota_gain_0v5_db = $&a0_lo"
echo "ota_gain_1v2_db = $&a0_hi"
op
let vlo = v(outlo)
let vhi = v(outhi)
echo "ota_out_lo_v = $&vlo"
echo "ota_out_hi_v = $&vhi"
.endc
.end
