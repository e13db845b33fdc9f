* Flomant analog top
* The controller drives the enables in the second group of ports; out and fb
* of the integrator are joined here.

.subckt flomant clk cxa cxb vr var cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c vdd vss

* Bias, held VCM and clock phases
xbias pd vcm_chg ib_ota ib_cmp vcm vdd vss bias
xnov clk pd p1 p1e p2 p2e stb p1a vdd vss nonoverlap

xdrv clk p1 p1e p2 p2e az_en az_last conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s pre_c samp_c hold_c
+ g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss
+ cxa_vr cxa_vss cxb_s cxb_vcm csa_vr csa_vss csb_s csb_vcm az vdd vss swdrv

* Integrator core, sense-plate switches on the early phases
xint s out out vcm vr ib_ota pd p1e p2e p1e p2e rst_int p1a
+ g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss g_r1vcm g_r1s csa csb vdd vss integrator

xcmp out var ib_cmp az ct_var stb pd cmp vdd vss comparator

* Sensor and standard capacitor switches
xplates cxa cxb csa csb s vcm vr cxa_vr cxa_vss cxb_s cxb_vcm park_s
+ csa_vr csa_vss csb_s csb_vcm park_c vdd vss plate_switches
.ends flomant

* Sensor and standard capacitor switches
* The charge benches use this subcircuit as well, so that they measure the
* design's own plate switches.
.subckt plate_switches cxa cxb csa csb s vcm vr cxa_vr cxa_vss cxb_s cxb_vcm park_s
+ csa_vr csa_vss csb_s csb_vcm park_c vdd vss

* Sensor
* The sense plate and its 10 pF shunt carry into C2, at the next transfer, every
* charge left on them and any difference between the level at which the plate
* left VCM and the summing node's level at the end of P1. cxb-s forms its
* channel from s when it closes, so a full-size dummy on s hands that charge
* back. cxb-vcm is halved to 2 um, which still charges 18 pF with a time
* constant near 10 ns, and its dummy on the plate releases the plate near the
* level at which the summing node ends P1. The dummy is 0.77 um since CM's switch
* and the quieter OTA raised that level (sample_charge at tt: -3.3 fC a transfer
* with the plain 4 um switches, -0.34 fC with these and a 0.77 um dummy).
xcxavr  cxa vr  cxa_vr  vdd vss tgate wn=2 wp=2
xcxavss cxa vss cxa_vss vdd vss tgate wn=2 wp=2
xcxbs   cxb s   cxb_s   vdd vss tgate_dummy wn=4 wp=4 dn=4 dp=4
xcxbvcm vcm cxb cxb_vcm vdd vss tgate_dummy wn=2 wp=2 dn=0.77 dp=0.77
xcxbvss cxb vss park_s  vdd vss tgate wn=1 wp=1

* Standard capacitor
xcsavr  csa vr  csa_vr  vdd vss tgate wn=1 wp=1
xcsavss csa vss csa_vss vdd vss tgate wn=1 wp=1
* csb-s has a dummy on s like cxb-s, at 1.2 um because a full-size one returned
* 1.2 fC a transfer too much (sample_charge at tt: +0.16 fC at 1.2 um). Cs's
* plate is 2 pF against VCM's 60 pF, so csb-vcm leaves little of its channel on
* it and has no dummy.
xcsbs   csb s   csb_s   vdd vss tgate_dummy wn=2 wp=2 dn=1.2 dp=1.2
xcsbvcm csb vcm csb_vcm vdd vss tgate wn=2 wp=2
xcsbvss csb vss park_c  vdd vss tgate wn=1 wp=1

* Estimated wire loads: sensor pins and routing to the core
cwcxa cxa vss 50f
cwcxb cxb vss 50f
cwcsa csa vss 10f
cwcsb csb vss 10f
.ends plate_switches
