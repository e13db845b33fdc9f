* Conversion of a 8p sensor, run beside the CAL conversion of benches/conv_cal.sp
.param cx=8p
.param tstop_sensor=215u

* Array unit on a 1 V/us ramp, for dC and Cs in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.include benches/conv.inc
.end
