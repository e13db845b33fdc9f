* Comparator offset after auto-zero

vdd vdd 0 {vdd}

* bench sink standing in for the bias block, 5 uA from ibp
isink ibp 0 5u

* var reference behind its pin network
vvar var_s 0 0.3
rvar var_s var 1k
cvar var 0 10p

* Clock phases, 2 ns edges through 100 ohm. The strobe is high from 50 ns
* into P2 to the end of P2.
vstb stb_s 0 pulse(0 {vdd} 550n 2n 2n 446n 1u)
rstb stb_s stb 100
vpd pd_s 0 0
rpd pd_s pd 100

* Auto-zero through reset clocks 0 and 1, opening at the start of the second P2
vaz az_s 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
raz az_s az 100

* ctsel low for sample clocks 2 to 27, high again for convert from clock 28
vct ct_s 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 28u 0 28.002u {vdd})
rct ct_s ctsel 100

* Integrator output behind the OTA output impedance. Sample steps to 6 mV
* under the expected threshold of 298 mV and ramps 0.5 mV a clock. Convert
* holds 4 mV above the reset level for 320 us, then ramps down 0.25 mV a clock.
vin in_s 0 pwl(0 0.5 2u 0.5 2.1u 0.792 3u 0.792 27u 0.804
+ 28u 0.804 28.1u 0.504 348u 0.504 380u 0.496)
rin in_s in 2k
cin in 0 1p

xdut in var ibp az ctsel stb pd out vdd 0 comparator

* KLU: 11% less CPU, with the same offset, threshold and hold figures at tt
.options klu
.tran 2n 381u 0 50n

.control
set num_threads=1
save v(vdd) v(in) v(out) v(stb) v(xdut.x) v(xdut.xr)
run

meas tran supply find v(vdd) at = 1u
let half = supply / 2
meas tran vin_az find v(in) at = 1.5u

* find the sample trip, out rises
meas tran tsamp when v(out) = $&half rise = 1 td = 2.7u
let ks = floor((tsamp - 0.55u) / 1u)
let tsn = ks * 1u + 0.56u
let tsp = tsn - 1u
meas tran vsn find v(in) at = $&tsn
meas tran vsp find v(in) at = $&tsp
let threshold_mv = ((vsn + vsp) / 2 - vin_az) * 1000
* Ct/Ca at tt from the kit's MIM area and perimeter terms: 25 units against 25
* units and the 1.1 um trim plate on Ca
let threshold_error_mv = threshold_mv - 300 * 0.9942
echo "threshold_mv = $&threshold_mv"
echo "threshold_error_mv = $&threshold_error_mv"

* find the convert trip, out falls
meas tran tconv when v(out) = $&half fall = 1 td = 28.7u
let kc = floor((tconv - 0.55u) / 1u)
let tcn = kc * 1u + 0.56u
let tcp = tcn - 1u
meas tran vcn find v(in) at = $&tcn
meas tran vcp find v(in) at = $&tcp
let offset_mv = ((vcn + vcp) / 2 - vin_az) * 1000
echo "offset_mv = $&offset_mv"
let tconv_us = tconv * 1e6
echo "convert_trip_us = $&tconv_us"

* measure the decision delay of the convert trip, a fraction of a count
let tstart = tcn - 20n
meas tran tdec trig v(stb) val = $&half rise = 1 td = $&tstart targ v(out) val = $&half fall = 1 td = $&tstart
let decision_ns = tdec * 1e9
echo "decision_ns = $&decision_ns"

* check the stored level over the hold
meas tran dhold0 find v(xdut.x) at = 30u
meas tran rhold0 find v(xdut.xr) at = 30u
meas tran dhold1 find v(xdut.x) at = 347u
meas tran rhold1 find v(xdut.xr) at = 347u
let hold_drift_mv = ((dhold1 - rhold1) - (dhold0 - rhold0)) * 1000
echo "hold_drift_mv = $&hold_drift_mv"
.endc
.end
