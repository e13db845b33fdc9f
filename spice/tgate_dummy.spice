* Transmission gate with a dummy on its b side
* The dummy's gates are the switch's own enable and its local complement, so it forms its
* channel on b as the switch releases charge there.
.subckt tgate_dummy a b en vdd vss wn=1 wp=2 dn=0.42 dp=0.42
* local enable inverter, the same devices as the plain switch's
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* channel, as in the plain switch
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}

* dummy, source and drain both on b
xdn b enb b vss sky130_fd_pr__nfet_01v8 w={dn} l=0.15 ad={0.29*dn} as={0.29*dn} pd={2*dn+0.58} ps={2*dn+0.58}
xdp b en b vdd sky130_fd_pr__pfet_01v8_lvt w={dp} l=0.35 ad={0.29*dp} as={0.29*dp} pd={2*dp+0.58} ps={2*dp+0.58}
.ends tgate_dummy
