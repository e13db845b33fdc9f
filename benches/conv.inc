* Conversion bench body
* Expects .param cx (sensor), with_cal (1: a CAL conversion first) and
* with_sensor (0: the CAL conversion alone).

.include spice/integrator.spice
.include spice/flomant.spice
.include benches/controller.inc

* Supply and references behind their source impedances
vdd vdd 0 {vdd}
vr_src vr_s 0 0.3
rvr vr_s vr 1k
cvr vr 0 10p
var_src var_s 0 0.3
rvar var_s var 1k
cvar var 0 10p

* Clock and logic inputs, 2 ns edges through 100 ohm, the clock through a kit
* clkbuf_4 as a clock tree would deliver it
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_s clk_in 100
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* Reset starts high for 100 ns so that the cosimulated flops see an edge
vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.1u 0 2.102u {vdd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 3.1u 0 3.102u {vdd} 4.1u {vdd} 4.102u 0
+ {tsensor+0.1u} 0 {tsensor+0.1u+2n} {vdd} {tsensor+1.1u} {vdd} {tsensor+1.1u+2n} 0)
rstart start_s start 100
vcal cal_s 0 pwl(0 {with_cal*vdd} {tsensor-5u} {with_cal*vdd} {tsensor-5u+2n} 0)
rcal cal_s cal 100

* Bench mode for the control block, which cannot read parameters
vmode mode 0 {with_sensor}
rmode mode 0 1meg

* Sensor with its shunt
cx cxa cxb {cx}
cshunt cxb 0 10p

xdut clk cxa cxb vr var cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c vdd 0 flomant

* Enables straight from the bridges, since controller_kit's kit cells took 15%
* more CPU in a CAL conversion
xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd controller

* A 5 ns step limit: at 20 ns the output register's idle state flipped in
* single steps near the clock edges (16 to 21 falls a conversion at tt). At 5 ns
* only the trip remains at tt, and one or two flips remain at ss_cold and ff_hot.
* KLU takes 17% less CPU than the default solver, with the same CAL word and
* VCM's held level within 10 uV at tt (design notes, "CI time"). The operating
* point at tt needs more than the default 100 iterations since the switch
* drivers latch the plate enables.
.options klu itl1=500
.tran 2n {tstop} 0 5n

.control
set num_threads=1
save v(done) v(exp2) v(exp1) v(exp0) v(mant7) v(mant6) v(mant5) v(mant4) v(mant3) v(mant2)
+ v(mant1) v(mant0) v(ovf) v(unf) v(pd) v(vcm_chg) v(cal) v(vdd) v(cmp) v(xdut.vcm) v(xdut.az)
+ v(xdut.out) v(unit) i(vdd) i(vunit) v(mode) v(conv)
run

* Find the sensor conversion
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran cal_level find v(cal) at=3u
let with_cal = cal_level gt half
let k = 1 + with_cal
meas tran mode_level find v(mode) at=1u
let with_sensor = mode_level gt 0.5

* Read the words when DONE falls, one clock after they are registered
if with_cal
  meas tran cal_e2 find v(exp2) when v(done)=$&half fall=1
  meas tran cal_e1 find v(exp1) when v(done)=$&half fall=1
  meas tran cal_e0 find v(exp0) when v(done)=$&half fall=1
  meas tran cal_m7 find v(mant7) when v(done)=$&half fall=1
  meas tran cal_m6 find v(mant6) when v(done)=$&half fall=1
  meas tran cal_m5 find v(mant5) when v(done)=$&half fall=1
  meas tran cal_m4 find v(mant4) when v(done)=$&half fall=1
  meas tran cal_m3 find v(mant3) when v(done)=$&half fall=1
  meas tran cal_m2 find v(mant2) when v(done)=$&half fall=1
  meas tran cal_m1 find v(mant1) when v(done)=$&half fall=1
  meas tran cal_m0 find v(mant0) when v(done)=$&half fall=1
  meas tran cal_ovf find v(ovf) when v(done)=$&half fall=1
  meas tran cal_unf find v(unf) when v(done)=$&half fall=1
  let n_cal = 4*(cal_e2 gt half) + 2*(cal_e1 gt half) + (cal_e0 gt half)
  let m_cal = 128*(cal_m7 gt half) + 64*(cal_m6 gt half) + 32*(cal_m5 gt half) + 16*(cal_m4 gt half) + 8*(cal_m3 gt half) + 4*(cal_m2 gt half) + 2*(cal_m1 gt half) + (cal_m0 gt half)
  let ovf_cal = cal_ovf gt half
  let unf_cal = cal_unf gt half
  echo "n_cal = $&n_cal"
  echo "m_cal = $&m_cal"
  echo "ovf_cal = $&ovf_cal"
  echo "unf_cal = $&unf_cal"
end

if with_sensor
meas tran x_e2 find v(exp2) when v(done)=$&half fall=$&k
meas tran x_e1 find v(exp1) when v(done)=$&half fall=$&k
meas tran x_e0 find v(exp0) when v(done)=$&half fall=$&k
meas tran x_m7 find v(mant7) when v(done)=$&half fall=$&k
meas tran x_m6 find v(mant6) when v(done)=$&half fall=$&k
meas tran x_m5 find v(mant5) when v(done)=$&half fall=$&k
meas tran x_m4 find v(mant4) when v(done)=$&half fall=$&k
meas tran x_m3 find v(mant3) when v(done)=$&half fall=$&k
meas tran x_m2 find v(mant2) when v(done)=$&half fall=$&k
meas tran x_m1 find v(mant1) when v(done)=$&half fall=$&k
meas tran x_m0 find v(mant0) when v(done)=$&half fall=$&k
meas tran x_ovf find v(ovf) when v(done)=$&half fall=$&k
meas tran x_unf find v(unf) when v(done)=$&half fall=$&k
let n = 4*(x_e2 gt half) + 2*(x_e1 gt half) + (x_e0 gt half)
let m = 128*(x_m7 gt half) + 64*(x_m6 gt half) + 32*(x_m5 gt half) + 16*(x_m4 gt half) + 8*(x_m3 gt half) + 4*(x_m2 gt half) + 2*(x_m1 gt half) + (x_m0 gt half)
let ovf_x = x_ovf gt half
let unf_x = x_unf gt half

* Clocks from the first reset clock to DONE, inclusive
meas tran t_wake when v(pd)=$&half fall=$&k
meas tran t_reset when v(vcm_chg)=$&half fall=$&k
meas tran t_done when v(done)=$&half rise=$&k
let clocks = floor((t_done - t_reset) / 1u + 0.5) + 1

* Analog supply power over the sensor conversion
meas tran idd_avg avg i(vdd) from=$&t_wake to=$&t_done
let power_uw = -idd_avg * supply * 1e6

* Held VCM at the auto-zero snapshot and at the trip
meas tran vcm_snap find v(xdut.vcm) when v(xdut.az)=$&half fall=$&k
meas tran vcm_trip find v(xdut.vcm) at=$&t_done
let vcm_return_mv = (vcm_trip - vcm_snap) * 1000

echo "n = $&n"
echo "m = $&m"
echo "ovf = $&ovf_x"
echo "unf = $&unf_x"
echo "clocks = $&clocks"
echo "power_uw = $&power_uw"
echo "vcm_return_mv = $&vcm_return_mv"
let wake_to_reset_us = (t_reset - t_wake) * 1e6
echo "wake_to_reset_us = $&wake_to_reset_us"
end

* Comparator falls in each CONVERT, the trip included
let cmp_high = v(cmp) gt half
let points = length(cmp_high)
let cmp_fell = cmp_high[0,points-2] * (1 - cmp_high[1,points-1])
let time_after = time[1,points-1]
let cmp_falls = 0
let conversions = with_cal + with_sensor
let conversion = 1
while conversion le conversions
  * Start each measure from a marker, since a failed one keeps the last conversion's value
  let t_convert = 1e30
  let t_end = 1e30
  meas tran t_convert when v(conv)=$&half rise=$&conversion
  meas tran t_end when v(done)=$&half rise=$&conversion
  if (t_convert gt 1e29) | (t_end gt 1e29)
    echo "no CONVERT window for conversion $&conversion"
    let cmp_falls = 1e30
  end
  let in_convert = (time_after gt t_convert) * (time_after lt t_end)
  let falls = floor(mean(cmp_fell * in_convert) * (points - 1) + 0.5)
  echo "cmp_falls_$&conversion = $&falls"
  if falls gt cmp_falls
    let cmp_falls = falls
  end
  let conversion = conversion + 1
end
echo "cmp_falls = $&cmp_falls"

* VCM at the start of each WAKE and at each auto-zero snapshot
if with_cal
  meas tran vcm_wake_cal find v(xdut.vcm) when v(pd)=$&half fall=1
  meas tran vcm_snap_cal find v(xdut.vcm) when v(xdut.az)=$&half fall=1
  echo "vcm_wake_cal_v = $&vcm_wake_cal"
  echo "vcm_snap_cal_v = $&vcm_snap_cal"
end
if with_sensor
  meas tran vcm_wake find v(xdut.vcm) when v(pd)=$&half fall=$&k
  echo "vcm_wake_v = $&vcm_wake"
  echo "vcm_snap_v = $&vcm_snap"
end

* Unit capacitor of the array, from its charging current on a 1 V/us ramp
meas tran i_unit avg i(vunit) from=0.2u to=0.8u
let unit_ff = -i_unit / 1e6 * 1e15

echo "unit_ff = $&unit_ff"
write conv_wave.raw v(xdut.out) v(pd) v(vcm_chg) v(xdut.az) v(conv) v(done) v(cmp)
.endc
