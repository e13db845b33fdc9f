* Integrator core
.subckt integrator s fb out vcm vr ibp pd g_sq g_svcm g_tvcm g_tn g_rst g_cm g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss g_r2vcm g_r2s csa csb vdd vss

* amplifier, non-inverting input on vcm
xamp vcm n out ibp pd vdd vss ota

* capacitors: C2 q-fb, C1 r1-l1, C1+dC r2-l2, Cs csb-csa, C3 t-fb, C4 n-s, CM m-fb
xcap q fb r1 l1 r2 l2 csb csa t fb n s m fb vss caparray

* CM's plate m, on s only while s is on C2 or floating
* The P2 output sits one OTA offset above the P1 output, so CM tied to s would carry
* CM times the offset between VCM and C2 every clock. m leaves s before s-q opens and
* rejoins it after s-vcm has opened, so CM brings back the charge it held in P1, and the
* switch's channel charge returns to the same side at both edges.
xsm m s g_cm vdd vss tgate wn=0.42 wp=0.42

* summing node to C2 and, for its 2.5 pF in P2, to vcm
* Size the s-q switch for settling with 18 pF on s, and no larger, because the charge it
* injects into q on opening stays on C2 every clock.
xsq s q g_sq vdd vss tgate wn=2 wp=4
xsvcm s vcm g_svcm vdd vss tgate wn=2 wp=4

* output sample on C3, 1 pF, against v3
* v3 is a 20 pF copy of vcm that rejoins it in every P2. C3's charge must not
* reach vcm during P1, because the sense plate and its 10 pF shunt carry any
* vcm step between the end of P2 and the end of P1 onto C2.
xtv3 t v3 g_tvcm vdd vss tgate wn=1 wp=2
xv3vcm v3 vcm g_svcm vdd vss tgate wn=2 wp=4
xcv3_1 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_2 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_3 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_4 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_5 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_6 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_7 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_8 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_9 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3_10 v3 vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85

* t-n switch with a dummy on the OTA input
* The charge that t-n leaves on n shifts the P1 summing node by that charge over C4, and
* the C1 pair's plates then pump it from C2 into VCM every clock (4% of dC*Vr at tt).
* The dummy takes it back. Its nfet is at the 0.42 um minimum, and the switch is 1.3 um
* wide because the drawn core's wiring on n and s needs more switch charge to balance:
* 1.3 um leaves -0.3 to +0.8% of dC*Vr on C2 over the corners (core_charge, extracted).
xtn t n g_tn vdd vss tgate_dummy wn=1.3 wp=1 dn=0.42 dp=0.5

* reset across C2, 6.4 pF cleared within one P1
xrst q fb g_rst vdd vss tgate wn=2 wp=4

* C1 plates, 0.5 pF, so minimum switches
xl1vr l1 vr g_l1vr vdd vss tgate wn=1 wp=2
xl1vss l1 vss g_l1vss vdd vss tgate wn=1 wp=2
xr1vcm r1 vcm g_r1vcm vdd vss tgate wn=1 wp=2
xr1s r1 s g_r1s vdd vss tgate wn=1 wp=2

* C1+dC plates, 0.55 pF
xl2vr l2 vr g_l2vr vdd vss tgate wn=1 wp=2
xl2vss l2 vss g_l2vss vdd vss tgate wn=1 wp=2
xr2vcm r2 vcm g_r2vcm vdd vss tgate wn=1 wp=2
xr2s r2 s g_r2s vdd vss tgate wn=1 wp=2
.ends integrator
