* Switch drivers
* Gates that combine the clock phases with the controller's enables.
* Every PMOS is hvt, so the drivers leak picoamps in power-down.

.subckt swdrv clk p1 p1e p2 p2e az_en az_last conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s pre_c samp_c hold_c
+ g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss
+ cxa_vr cxa_vss cxb_s cxb_vcm csa_vr csa_vss csb_s csb_vcm az vdd vss

* C1 pair: precharged from the first reset clock, toggled in convert
xl1vr  g_l1vr  c1_hold conv p2 vdd vss swdrv_ao21
xl1vss g_l1vss c1_idle conv p1 vdd vss swdrv_ao21
* The C1 pair's right plates stay on the summing node through convert, since s
* itself sits on vcm in P2. Switching them every clock put their switches'
* channel charge on C2 in every CONVERT clock.
xr1vcm g_r1vcm conv_n vdd vss swdrv_buf
xr1s   g_r1s   conv vdd vss swdrv_buf
xl2vr  g_l2vr  conv p1 vdd vss swdrv_and2
xl2vss g_l2vss conv_n p2 vdd vss swdrv_or2

* Drive-plate phases: VR in P2 and VSS in P1 until CONVERT, then VR in the first
* CONVERT P1 and VSS in every CONVERT P2. The controller holds the precharge
* enable through the first CONVERT clock, so the unused last precharge is
* returned in that clock's P2, when s sits on VCM with the whole phase to settle.
* conv_q follows conv from the first CONVERT P1, so the P2 tail under the edge
* that starts CONVERT still precharges. It clears from conv itself, so that it
* has one state whenever conv is low.
xconvi  conv_i conv vdd vss swdrv_inv
xconvq  conv_q conv_qb conv p1 conv_i vdd vss swdrv_latch
xphvr   phase_vr  p2 conv_qb p1 conv vdd vss swdrv_ao22
xphvss  phase_vss p1 conv_n p2 conv_q vdd vss swdrv_ao22

* Each precharge enable passes through a latch that sets only in P1 and clears
* as soon as the enable falls. The enable rises at the clock edge while the
* previous P2 still runs, and without the latch the drive plate went part way
* to VR in that P2's tail, with the sense plate on VCM.
xpresn  pre_s_n pre_s vdd vss swdrv_inv
xpreq   pre_sq pre_sqb pre_s p1 pre_s_n vdd vss swdrv_latch
xprecn  pre_c_n pre_c vdd vss swdrv_inv
xprecq  pre_cq pre_cqb pre_c p1 pre_c_n vdd vss swdrv_latch

* Sensor: drive plate as above, sense plate to the summing node in P1
xcxavr  cxa_vr  pre_sq phase_vr vdd vss swdrv_and2
xcxavss cxa_vss pre_sqb phase_vss vdd vss swdrv_or2
xcxbs   cxb_s   samp_s p1e vdd vss swdrv_and2
xcxbvcm cxb_vcm hold_s samp_s p2e vdd vss swdrv_ao21

* Standard capacitor, switched like the sensor
xcsavr  csa_vr  pre_cq phase_vr vdd vss swdrv_and2
xcsavss csa_vss pre_cqb phase_vss vdd vss swdrv_or2
xcsbs   csb_s   samp_c p1e vdd vss swdrv_and2
xcsbvcm csb_vcm hold_c samp_c p2e vdd vss swdrv_ao21

* Auto-zero: opens on the rising early P2 of the last reset clock and stays
* open, because a reclose in the gap after P2 would store the first precharge
* az_last rises at the clock edge that ends the previous P2, before p2e has
* fallen, so the set input is also gated by the inverted clock to keep that
* overlap from setting the latch half a clock early.
xclkn   clk_n clk vdd vss swdrv_inv
xp2lo   p2_low p2e clk_n vdd vss swdrv_and2
xazset  az_set az_last p2_low vdd vss swdrv_and2
xazrst  az_rst az_last vdd vss swdrv_inv
xazq    az_q  az_rst az_qb vdd vss swdrv_nor2
xazqb   az_qb az_set az_q vdd vss swdrv_nor2
xaz     az    az_en az_qb vdd vss swdrv_and2
.ends swdrv

* Minimum gates, about 1 um of wire each
.subckt swdrv_inv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends swdrv_inv

.subckt swdrv_buf y a vdd vss
xinv1 yn a vdd vss swdrv_inv
xinv2 y yn vdd vss swdrv_inv
.ends swdrv_buf

.subckt swdrv_nand2 y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends swdrv_nand2

.subckt swdrv_nor2 y a b vdd vss
* series hvt pair doubled to match the NMOS pull-down
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends swdrv_nor2

.subckt swdrv_and2 y a b vdd vss
xnand yn a b vdd vss swdrv_nand2
xinv y yn vdd vss swdrv_inv
.ends swdrv_and2

.subckt swdrv_or2 y a b vdd vss
xnor yn a b vdd vss swdrv_nor2
xinv y yn vdd vss swdrv_inv
.ends swdrv_or2

* y = !(a | (b & c))
.subckt swdrv_aoi21 y a b c vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc y c mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc nmid c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends swdrv_aoi21

* y = a | (b & c)
.subckt swdrv_ao21 y a b c vdd vss
xaoi yn a b c vdd vss swdrv_aoi21
xinv y yn vdd vss swdrv_inv
.ends swdrv_ao21

* y = (a & b) | (c & d)
.subckt swdrv_ao22 y a b c d vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc yn c mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd yn d mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna yn a nab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb nab b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc yn c ncd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd ncd d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw yn vss 1f
xinv y yn vdd vss swdrv_inv
.ends swdrv_ao22

* Latch set by d while en is high, cleared by rst; rst and d & en never meet
.subckt swdrv_latch q qb d en rst vdd vss
xset qb q d en vdd vss swdrv_aoi21
xclr q rst qb vdd vss swdrv_nor2
.ends swdrv_latch
