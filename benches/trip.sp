* Sample trip in counts, 0.25 pF sensor
* A 0.25 pF sensor adds about 5 counts a SAMPLE clock. The trip is placed
* between the last strobe below it and the first above it by the preamplifier's
* differential output, which is linear over one such step.

.include spice/integrator.spice
.include spice/flomant.spice
.include benches/controller.inc

.param cx=0.25p

* Array unit on a 1 V/us ramp, for dC in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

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
vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.1u 0 2.102u {vdd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 3.1u 0 3.102u {vdd} 4.1u {vdd} 4.102u 0)
rstart start_s start 100
rcal cal 0 100

* Sensor with its shunt
cx cxa cxb {cx}
cshunt cxb 0 10p

xdut clk cxa cxb vr var cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c vdd 0 flomant

xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd controller

* KLU: 150 s of CPU against 203 s at tt, the trip within 0.003 counts. The
* operating point needs more than 100 iterations since the drivers latch the
* plate enables.
.options klu itl1=500
.tran 2n 52u 0 20n

.control
set num_threads=1
save v(vdd) v(cmp) v(xdut.az) v(xdut.stb) v(xdut.out) v(xdut.xcmp.o1a) v(xdut.xcmp.o1b)
+ v(ct_var) i(vunit)
run

meas tran supply find v(vdd) at=1u
let half = supply / 2

* Unit capacitor, from its charging current
meas tran i_unit avg i(vunit) from=0.2u to=0.8u
let unit_ff = -i_unit / 1e6 * 1e15
let counts_per_clock = 0.25e-12 / (unit_ff * 1e-15)

* Auto-zero snapshot and the first SAMPLE clock
meas tran t_az when v(xdut.az)=$&half fall=1
meas tran t_sample when v(ct_var)=$&half fall=1
meas tran out_az find v(xdut.out) at=$&t_sample

let preamp_diff = v(xdut.xcmp.o1b) - v(xdut.xcmp.o1a)

* Walk the strobes of SAMPLE: strobe k follows transfer k
let diff_prev = 0
let out_prev = out_az
let k_prev = 0
let trip_index = 0
let transfers = 0
let transfers_done = 0
let strobe = 1
let step_sum = 0
while strobe lt 60
  meas tran t_strobe when v(xdut.stb)=$&half rise=$&strobe
  if t_strobe gt t_sample
    let transfers = transfers + 1
    let t_read = t_strobe + 2n
    meas tran diff_now find preamp_diff at=$&t_read
    meas tran out_now find v(xdut.out) at=$&t_read
    if transfers gt 1
      if trip_index eq 0
        let step_sum = step_sum + (out_now - out_prev)
        if diff_now gt 0
          if diff_prev le 0
            let trip_index = transfers - 1 + (0 - diff_prev) / (diff_now - diff_prev)
            let transfers_done = transfers
          end
        end
      end
    end
    let diff_prev = diff_now
    let out_prev = out_now
  end
  if t_strobe gt 49u
    let strobe = 100
  end
  let strobe = strobe + 1
end

* The comparator's own decision, read at the next clock
let t_cmp = t_sample + transfers_done * 1u + 0.2u
meas tran cmp_after find v(cmp) at=$&t_cmp
let t_cmp_before = t_cmp - 1u
meas tran cmp_before find v(cmp) at=$&t_cmp_before
let decision_agrees = (cmp_after gt half) * (cmp_before lt half)

let trip_counts = trip_index * counts_per_clock
let step_mv = step_sum / (transfers_done - 1) * 1000
let trip_rise_mv = trip_index * step_mv
echo "unit_ff = $&unit_ff"
echo "counts_per_clock = $&counts_per_clock"
echo "step_mv = $&step_mv"
echo "trip_transfers = $&trip_index"
echo "trip_rise_mv = $&trip_rise_mv"
echo "decision_agrees = $&decision_agrees"
echo "trip_counts = $&trip_counts"
.endc
.end
