* Wake-up from power-down, 8 pF sensor attached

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

* Release reset at 1.1 us and request a conversion at 1.6 us, so that the
* controller leaves IDLE at the 3 us clock edge.
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_s clk_in 100
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vrst rst_s 0 pwl(0 {vdd} 100n {vdd} 102n 0 1.1u 0 1.102u {vdd})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 1.6u 0 1.602u {vdd} 2.6u {vdd} 2.602u 0)
rstart start_s start 100
rcal cal 0 100

cx cxa cxb 8p
cshunt cxb 0 10p

* Start v3 at 0 V, the level that a long IDLE leaves it at through its open
* switch to the clamped VCM. VCM starts near 0 V at the operating point, and
* from the reset edge IDLE clamps it to 0 V until the release (vcm_idle_v).
.ic v(xdut.xint.v3)=0

* Reference bias, divider and hold switch on throughout
vref vdd_ref 0 {vdd}
rpdref pd_ref 0 100
rchgref vdd_ref chg_ref 100
rlowref low_ref 0 100
xref pd_ref chg_ref ota_ref cmp_ref vcm_ref vdd_ref 0 bias
cvcmref vcm_ref 0 18p

* Reference integrator, as the drawn OTA's bias diode
* Its inputs are both held on VCM through t-n, t-v3 and s-VCM, C2 is shorted
* and the C1 plates rest on VSS and VCM. The OTA output is then free to rail,
* which leaves the bias diode's level unchanged.
vrref vr_ref 0 0.3
xintref s_ref oref oref vcm_ref vr_ref ota_ref pd_ref low_ref vdd_ref vdd_ref vdd_ref vdd_ref vdd_ref
+ low_ref vdd_ref vdd_ref low_ref low_ref vdd_ref vdd_ref low_ref
+ low_ref vcm_ref vdd_ref 0 integrator

* Reference comparator in auto-zero
* Its input, threshold, capacitor select and strobe are buffered copies of the
* circuit's own, because every step of the integrator output moves the
* preamplifier's common mode through Ca, and that mode decays only through
* the 440 kohm loads. The copy then differs from the circuit only by the
* circuit's own wake-up.
ein_ref in_ref 0 xdut.out 0 1
evar_ref var_ref 0 var 0 1
ectsel_ref ctsel_ref 0 ct_var 0 1
estb_ref stb_ref 0 xdut.stb 0 1
xcmpref in_ref var_ref cmp_ref vdd_ref ctsel_ref stb_ref pd_ref cref vdd_ref 0 comparator

xdut clk cxa cxb vr var cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c vdd 0 flomant

xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd controller_kit

.tran 1n 8u 0 10n

.control
set num_threads=1
save v(vdd) v(pd) v(vcm_chg) v(xdut.az) v(xdut.ib_ota) v(xdut.ib_cmp)
+ v(xdut.xcmp.o1a) v(xdut.xcmp.o1b) v(xdut.vcm) v(xdut.xint.v3) v(ota_ref)
+ v(cmp_ref) v(xcmpref.o1a) v(xcmpref.o1b) v(vcm_ref)
run

echo "finding the release, the first clock and the auto-zero opening"
meas tran supply find v(vdd) at=1u
let half = supply / 2
let az_edge = supply * 0.9
meas tran t_release when v(pd)=$&half fall=1
meas tran t_first when v(vcm_chg)=$&half fall=1
* Take the opening at 90% of the falling az edge. About 2 ns later the same
* p2e edge kicks the OTA's bias line by a few mV through the integrator's
* switches, and the az switch's channel charge reaches o1a.
meas tran t_az when v(xdut.az)=$&az_edge fall=1 td=$&t_first

* Check the order of events, since a failed measure keeps an old value
let times = time
let points = length(times)
let t_end = times[points - 1]
let events_ok = (t_release gt 2u) * (t_first gt t_release) * (t_az gt t_first) * (t_az lt t_end)

* Record the idle levels
let t_idle = t_release - 20n
meas tran vcm_idle find v(xdut.vcm) at=$&t_idle
meas tran v3_idle find v(xdut.xint.v3) at=$&t_idle

echo "measuring the reference copy"
meas tran ota_ref_v find v(ota_ref) at=$&t_az
meas tran cmp_ref_v find v(cmp_ref) at=$&t_az
meas tran pre_ref_v find v(xcmpref.o1a) at=$&t_az
meas tran vcm_ref_v find v(vcm_ref) at=$&t_az

* A reference that is not running voids every comparison below
let ota_ref_vsg = supply - ota_ref_v
let cmp_ref_vsg = supply - cmp_ref_v
let ref_ok = (ota_ref_vsg gt 0.3) * (cmp_ref_vsg gt 0.3) * (pre_ref_v gt 0.2) * (vcm_ref_v gt 0.4)

echo "measuring the errors at the auto-zero opening"
let ota_error = v(xdut.ib_ota) - v(ota_ref)
let cmp_error = v(xdut.ib_cmp) - v(cmp_ref)
let pre_error = v(xdut.xcmp.o1a) - v(xcmpref.o1a)
let vcm_error = v(xdut.vcm) - v(vcm_ref)
meas tran ota_az find ota_error at=$&t_az
meas tran cmp_az find cmp_error at=$&t_az
meas tran pre_az find pre_error at=$&t_az
meas tran vcm_az find vcm_error at=$&t_az

* Judge the preamplifier by its differential output, which the auto-zero
* stores on x and xr as the offset. Its common mode settles through the
* 440 kohm loads alone and is stored on both inputs alike, so it is reported
* and does not enter the wake time.
let pre_split = v(xdut.xcmp.o1a) - v(xdut.xcmp.o1b) - v(xcmpref.o1a) + v(xcmpref.o1b)
meas tran pre_split_az find pre_split at=$&t_az

* Bands against the reference copy: 0.5 mV on each bias diode's gate (about
* 1% of the current), 0.1 mV on the preamplifier's differential output (a
* twentieth of the offset row), 30 mV on VCM. Judging ends when the auto-zero
* opens, because the conversion starts from the levels held then.
echo "finding the last instant outside each band"
let t_ota = t_release
let t_cmp = t_release
let t_pre = t_release
let t_vcm = t_release
let t_common = t_release
let index = 0
while index lt points
  if times[index] gt t_release
    if times[index] lt t_az
      if abs(ota_error[index]) gt 0.5m
        let t_ota = times[index]
      end
      if abs(cmp_error[index]) gt 0.5m
        let t_cmp = times[index]
      end
      if abs(pre_split[index]) gt 0.1m
        let t_pre = times[index]
      end
      if abs(vcm_error[index]) gt 30m
        let t_vcm = times[index]
      end
      if abs(pre_error[index]) gt 1m
        let t_common = times[index]
      end
    end
  end
  let index = index + 1
end

* Combine into the wake time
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
let first_clock_us = (t_first - t_release) * 1e6
let az_open_us = (t_az - t_release) * 1e6
let bias_settle_us = (t_ota - t_release) * 1e6
let comparator_bias_settle_us = (t_cmp - t_release) * 1e6
let preamp_settle_us = (t_pre - t_release) * 1e6
let vcm_settle_us = (t_vcm - t_release) * 1e6
let preamp_o1a_settle_us = (t_common - t_release) * 1e6

* Fail a level still outside its band when the auto-zero opens. Its later
* settling comes too late for the stored level.
let ota_late = abs(ota_az) gt 0.5m
let cmp_late = abs(cmp_az) gt 0.5m
let pre_late = abs(pre_split_az) gt 0.1m
let vcm_late = abs(vcm_az) gt 30m
if ota_late
  let bias_settle_us = 1000
  let wake_us = 1000
end
if cmp_late
  let comparator_bias_settle_us = 1000
  let wake_us = 1000
end
if pre_late
  let preamp_settle_us = 1000
  let wake_us = 1000
end
if vcm_late
  let vcm_settle_us = 1000
  let wake_us = 1000
end
if events_ok * ref_ok lt 0.5
  let wake_us = 1000
end

* Report
let ota_az_mv = ota_az * 1000
let cmp_az_mv = cmp_az * 1000
let pre_az_mv = pre_az * 1000
let vcm_az_mv = vcm_az * 1000
let pre_split_az_mv = pre_split_az * 1000
echo "events_ok = $&events_ok"
echo "reference_ok = $&ref_ok"
echo "vcm_idle_v = $&vcm_idle"
echo "v3_idle_v = $&v3_idle"
echo "reference_ota_vsg_v = $&ota_ref_vsg"
echo "reference_cmp_vsg_v = $&cmp_ref_vsg"
echo "reference_preamp_v = $&pre_ref_v"
echo "reference_vcm_v = $&vcm_ref_v"
echo "first_clock_us = $&first_clock_us"
echo "az_open_us = $&az_open_us"
echo "ota_bias_error_az_mv = $&ota_az_mv"
echo "comparator_bias_error_az_mv = $&cmp_az_mv"
echo "preamp_error_az_mv = $&pre_split_az_mv"
echo "preamp_o1a_error_az_mv = $&pre_az_mv"
echo "vcm_error_az_mv = $&vcm_az_mv"
echo "bias_settle_us = $&bias_settle_us"
echo "comparator_bias_settle_us = $&comparator_bias_settle_us"
echo "preamp_settle_us = $&preamp_settle_us"
echo "preamp_o1a_settle_us = $&preamp_o1a_settle_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "wake_us = $&wake_us"
.endc
.end
