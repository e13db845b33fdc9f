* Wake-up from power-down, 8 pF sensor attached
* The bias is judged by the gate of the OTA's bias diode: 0.5 mV there is
* about 1% of its current. The preamplifier is judged by its output, which
* the auto-zero loop holds until the last reset clock. VCM is judged against
* the level that the divider of a reference bias copy gives, up to the
* opening of the hold switch, after which the divider no longer sets it.

.include spice/integrator.spice
.include spice/flomant.spice
.include benches/controller.inc

vdd vdd 0 {vdd}
vr_src vr_s 0 0.3
rvr vr_s vr 1k
cvr vr 0 10p
var_src var_s 0 0.3
rvar var_s var 1k
cvar var 0 10p

vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 102n 0 2.1u 0 2.102u {vdd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 3.1u 0 3.102u {vdd} 4.1u {vdd} 4.102u 0)
rstart start_s start 100
rcal cal 0 100

cx cxa cxb 8p
cshunt cxb 0 10p

* Start v3 at 0 V, the level that a long IDLE leaves it at through its open
* switch to the clamped VCM. P2 is closed at the operating point, so VCM starts
* there too, and IDLE holds it at 0 V until the release (vcm_idle_v).
.ic v(xdut.xint.v3)=0

* reference bias copy, divider on throughout, for the held level
vref vdd_ref 0 {vdd}
rpdref pd_ref 0 100
rchgref vdd_ref chg_ref 100
xref pd_ref chg_ref ota_ref cmp_ref vcm_ref vdd_ref 0 bias
cvcmref vcm_ref 0 18p
vlref lref 0 {vdd}
xloref ota_ref ota_ref lref lref sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcref cmp_ref cmp_ref lref lref sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut clk cxa cxb vr var cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c vdd 0 flomant

xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf controller

.tran 1n 12u 0 10n

.control
set num_threads=1
save v(vdd) v(pd) v(vcm_chg) v(xdut.ib_ota) v(xdut.ib_cmp) v(xdut.xcmp.o1a) v(xdut.vcm)
+ v(xdut.xint.v3) v(vcm_ref)
run
echo "measuring levels at the power-down release"
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran t_release when v(pd)=$&half fall=1
meas tran t_first when v(vcm_chg)=$&half fall=1

* Idle levels just before the release
let t_idle = t_release - 20n
meas tran vcm_idle find v(xdut.vcm) at=$&t_idle
meas tran v3_idle find v(xdut.xint.v3) at=$&t_idle

* Final levels late in the last reset clock, before auto-zero opens
echo "measuring settling against the final levels"
let t_final = t_first + 1.4u
meas tran ota_final find v(xdut.ib_ota) at=$&t_final
meas tran cmp_final find v(xdut.ib_cmp) at=$&t_final
meas tran pre_final find v(xdut.xcmp.o1a) at=$&t_final

* VCM once the hold switch has opened, against the reference divider level
let t_open = t_first + 50n
meas tran vcm_held find v(vcm_ref) at=$&t_open
meas tran vcm_open find v(xdut.vcm) at=$&t_open
meas tran vcm_final find v(xdut.vcm) at=$&t_final

* Find the last time each level was outside its band
let times = time
let ota_error = abs(v(xdut.ib_ota) - ota_final)
let cmp_error = abs(v(xdut.ib_cmp) - cmp_final)
let pre_error = abs(v(xdut.xcmp.o1a) - pre_final)
let vcm_error = abs(v(xdut.vcm) - vcm_held)
let t_ota = t_release
let t_cmp = t_release
let t_pre = t_release
let t_vcm = t_release
let points = length(times)
let index = 0
while index lt points
  if times[index] gt t_release
    if times[index] lt t_final
      if ota_error[index] gt 0.5m
        let t_ota = times[index]
      end
      if cmp_error[index] gt 0.5m
        let t_cmp = times[index]
      end
      if pre_error[index] gt 1m
        let t_pre = times[index]
      end
    end
    if times[index] lt t_open
      if vcm_error[index] gt 30m
        let t_vcm = times[index]
      end
    end
  end
  let index = index + 1
end

* A bias that never started looks settled at once, so require current
let ota_vsg = supply - ota_final
let cmp_vsg = supply - cmp_final
let started = (ota_vsg gt 0.3) * (cmp_vsg gt 0.3)
let t_ready = t_first
if t_ota gt t_ready
  let t_ready = t_ota
end
if t_cmp gt t_ready
  let t_ready = t_cmp
end
if t_pre gt t_ready
  let t_ready = t_pre
end
if t_vcm gt t_ready
  let t_ready = t_vcm
end
let wake_us = (t_ready - t_release) * 1e6
if started lt 0.5
  let wake_us = 1000
end

* A VCM still outside its band when the hold switch opens never settles
let vcm_open_error_mv = (vcm_open - vcm_held) * 1000
let vcm_final_error_mv = (vcm_final - vcm_held) * 1000
let vcm_settle_us = (t_vcm - t_release) * 1e6
if abs(vcm_open_error_mv) gt 30
  let vcm_settle_us = 1000
  let wake_us = 1000
end
let first_clock_us = (t_first - t_release) * 1e6
let bias_settle_us = (t_ota - t_release) * 1e6
let comparator_bias_settle_us = (t_cmp - t_release) * 1e6
let preamp_settle_us = (t_pre - t_release) * 1e6
echo "started = $&started"
echo "first_clock_us = $&first_clock_us"
echo "bias_settle_us = $&bias_settle_us"
echo "comparator_bias_settle_us = $&comparator_bias_settle_us"
echo "preamp_settle_us = $&preamp_settle_us"
echo "vcm_idle_v = $&vcm_idle"
echo "v3_idle_v = $&v3_idle"
echo "vcm_held_v = $&vcm_held"
echo "vcm_open_error_mv = $&vcm_open_error_mv"
echo "vcm_final_error_mv = $&vcm_final_error_mv"
echo "vcm_settle_us = $&vcm_settle_us"
echo "ota_vsg_v = $&ota_vsg"
echo "wake_us = $&wake_us"
.endc
.end
