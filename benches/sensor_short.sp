* Shorted sensor, one sensor conversion
.param cx=1.5p
.param rshort=100
.param with_cal=0
.param with_sensor=1
.param tsensor=5u
.param tstop=535u

* Array unit on a 1 V/us ramp, for dC and Cs in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Electrode shorted across its plates
rshort cxa cxb {rshort}

.include benches/conv.inc
.end
