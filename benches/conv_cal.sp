* CAL conversion of Cs, shared by the conversion benches of a corner
* The sensor's plates are parked through CAL, so the electrode on them does not
* enter the calibration word: Cs read n = 2, m = 160 with 0.3, 1.5 and 6 pF
* attached at tt, with VCM's held level within 6 uV (CI rehearsal of 75edc4f).
* Each bench's CAL therefore carries the same 1.5 pF electrode, and the benches
* of one corner run this deck once. cal_short checks the electrode that does
* change the calibration, a short across the sensor.
.param cx=1.5p
.param tstop_cal=190u

* Array unit on a 1 V/us ramp, for dC and Cs in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.include benches/conv.inc
.end
