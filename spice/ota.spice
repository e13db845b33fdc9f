* Two-stage Miller OTA
.subckt ota inp inn out ibp pd vdd vss

* bias diode, 10 uA from the bias block
xbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 30 uA, for 15 MHz with Cc
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
* The pair is lvt and wide so that a 0.45 V input keeps the tail in saturation at ss, 1.62 V.
* Its gate is four times that of 24/0.7 at the same W/L, for half the flicker noise and offset.
xinp x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xinn d inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror load
* Its W/L matches the second-stage driver's current density, so x sits near d and the systematic
* offset stays below 1 mV. Its nfets set most of the flicker noise, so their gate is four times 8/1.
xmd d d vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmx x d vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, about 50 uA
xdrv out x vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsrc out ibp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Miller compensation, 1.5 pF
* Rz is about 3.3 kohm, above 1/gm of the driver, so its zero is in the left half plane and adds phase.
xrz x z vss sky130_fd_pr__res_high_po_0p69 l=7
xcc z out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* power-down
* The PMOS bias gate is pulled to vdd and the driver gate to vss, so every branch is off.
xpdi pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdb ibp pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdx x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
