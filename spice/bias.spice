* Bias and held VCM
.subckt bias pd vcm_chg ib_ota ib_cmp vcm vdd vss

* control decode
* hold_on (pd or vcm_chg) closes the hold switch and the divider foot in IDLE and WAKE
xpdinv pdb pd vdd vss bias_inv
xchginv chgb vcm_chg vdd vss bias_inv
xholdnand hold_on pdb chgb vdd vss bias_nand2

* beta multiplier core, 1.25 uA per branch
* unit nfet 2.5/1, the degenerated side is four units
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2a pg ng nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2b pg ng nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2c pg ng nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2d pg ng nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcore nr vss vss sky130_fd_pr__res_high_po_0p35 l=45

* start-up
* the weak pullup holds su high until the core sinks more than it sources, so no pd edge is needed
* Four hvt 0.42/6 in series source about 0.4 uA. Longer 0.42 um devices abort the ss model check.
xmsp1 su pd sp1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp2 sp1 pd sp2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp3 sp2 pd sp3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp4 sp3 pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn su ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsi pg su ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
xpdn ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp pg pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output sinks, eight and four units
xota1 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota2 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota3 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota4 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota5 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota6 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota7 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xota8 ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmp1 ib_cmp ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmp2 ib_cmp ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmp3 ib_cmp ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmp4 ib_cmp ng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* VCM divider, 13 over 5 units for 0.278 * VDD, Thevenin about 7.6 kohm
* The unit is short so that three WAKE clocks charge VCM, the sense plate and v3
* (about 80 pF) from 0 V to within 15 mV at ss_cold. The string draws 47 uA at tt,
* in WAKE only.
xrtop1 top t1 vss bias_unit_r
xrtop2 t1 t2 vss bias_unit_r
xrtop3 t2 t3 vss bias_unit_r
xrtop4 t3 t4 vss bias_unit_r
xrtop5 t4 t5 vss bias_unit_r
xrtop6 t5 t6 vss bias_unit_r
xrtop7 t6 t7 vss bias_unit_r
xrtop8 t7 t8 vss bias_unit_r
xrtop9 t8 t9 vss bias_unit_r
xrtop10 t9 t10 vss bias_unit_r
xrtop11 t10 t11 vss bias_unit_r
xrtop12 t11 t12 vss bias_unit_r
xrtop13 t12 tap vss bias_unit_r
xrbot1 tap b1 vss bias_unit_r
xrbot2 b1 b2 vss bias_unit_r
xrbot3 b2 b3 vss bias_unit_r
xrbot4 b3 b4 vss bias_unit_r
xrbot5 b4 foot vss bias_unit_r

* divider switches
* The head opens in IDLE and the foot from RESET to DONE, so the string draws
* current only in WAKE. In IDLE the tap rests at VSS and clamps VCM to 0 V through
* the hold switch. While VCM is held the tap rests at VDD and reverse-biases it.
* The head is hvt, since it always has the full supply as drive and it leaks in
* power-down. Head and foot are 8/0.15 for a few hundred ohms beside 27 and 10 kohm of string.
xmhead top pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfoot foot hold_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold switch, NMOS only for low leakage
xmhold tap hold_on vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CVCM, 40 pF of MIM in 20 plates of 1000 um2 effective area
* bottom plates go to vss, so their substrate parasitic is shorted out
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
xcv20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85
.ends bias

.subckt bias_unit_r a b sub
xr a b sub sky130_fd_pr__res_high_po_0p69 l=3.3
.ends bias_unit_r

.subckt bias_inv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias_inv

.subckt bias_nand2 y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_nand2
