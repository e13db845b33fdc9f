* Non-overlapping two-phase clock
.subckt nonoverlap clk pd p1 p1e p2 p2e stb p1a vdd vss

* gate the clock at the input so nothing toggles in power-down
xgate clkb_g clk pd vdd vss nonoverlap_nor2
xclk clk_g clkb_g vdd vss nonoverlap_inv

* phase set gates, each waits for the other phase's late copy to fall
xset1 x1 clkb_g p2 pd vdd vss nonoverlap_nor3
xset2 x2 clk_g p1 vdd vss nonoverlap_nor2

* phase 1 dead-time delay, early and late taps
xd1a x1b x1 vdd vss nonoverlap_inv l=4.1
xd1b e1 x1b vdd vss nonoverlap_inv l=4.1
xe1a e1b e1 vdd vss nonoverlap_inv
xe1b p1e e1b vdd vss nonoverlap_drv
xl1a l1b e1 vdd vss nonoverlap_inv l=2.5
xl1b l1 l1b vdd vss nonoverlap_inv l=2.5
xo1a l1n l1 vdd vss nonoverlap_inv
xo1b p1 l1n vdd vss nonoverlap_drv

* phase 2 dead-time delay, early and late taps
xd2a x2b x2 vdd vss nonoverlap_inv l=4.1
xd2b e2 x2b vdd vss nonoverlap_inv l=4.1
xe2a e2b e2 vdd vss nonoverlap_inv
xe2b p2e e2b vdd vss nonoverlap_drv
xl2a l2b e2 vdd vss nonoverlap_inv l=2.5
xl2b l2 l2b vdd vss nonoverlap_inv l=2.5
xo2a l2n l2 vdd vss nonoverlap_inv
xo2b p2 l2n vdd vss nonoverlap_drv

* advanced P1 for CM's switch, the set gate buffered
* It rises after the late P2 has fallen and falls before the early P1 does, so
* every edge of CM's switch falls where s is on C2 or floating, never on VCM.
xa1a x1n x1 vdd vss nonoverlap_inv
xa1b p1a x1n vdd vss nonoverlap_inv

* strobe delay, RC charge from the start of P2 and fast reset
* RC is about 95 ns. High_po R and MIM C both rise at ss_cold and fall at ff_hot, so the delay moves from about 42 ns (ff_hot) through 54 ns (tt) to 75 ns (ss_cold)
xsp sr l2n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr sr ramp vss sky130_fd_pr__res_high_po_0p35 l=189
xsn ramp l2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* strobe gate, long devices limit crowbar current on the slow ramp
xsnand stbn ramp p2 vdd vss nonoverlap_nand2
xsout stb stbn vdd vss nonoverlap_drv
.ends nonoverlap

.subckt nonoverlap_inv y a vdd vss l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l={l} ad=0.24 as=0.24 pd=2.42 ps=2.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nonoverlap_inv

* output driver for about 100 fF of switch-driver gates and wiring
.subckt nonoverlap_drv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nonoverlap_drv

.subckt nonoverlap_nor2 y a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.26 ps=4.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.26 ps=4.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nonoverlap_nor2

.subckt nonoverlap_nor3 y a b c vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nonoverlap_nor3

.subckt nonoverlap_nand2 y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.42 ps=2.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
.ends nonoverlap_nand2
