* Bias and VCM start-up on a supply ramp
* Ready means both bias currents and the preamplifier output within 1%, and
* VCM within 30 mV, of a reference copy that started from a steady supply.
.param vcm_nominal={0.278*vdd}

* The OTA loads stand alone here, outside the drawn core
.include spice/ota.spice

* reference copy, steady supply, pd released at 0.5 us
vref sref 0 {vdd}
vpdr pdr_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpdr pdr_src pdr 100
rchgr sref chgr 100
xref pdr chgr otar cmpr vcmr sref 0 bias

* ramped copy, pd low and vcm_chg high throughout
vramp sdut 0 pwl(0 0 10u {vdd})
rpdd 0 pdd 100
rchgd sdut chgd 100
xdut pdd chgd otad cmpd vcmd sdut 0 bias

* hold copy, vcm_chg low and vcm forced to measure leakage into CVCM
vhold shold 0 {vdd}
rpdh 0 pdh 100
rchgh 0 chgh 100
vforce vcmh_src 0 {vcm_nominal}
vleak vcmh_src vcmh 0
xhold pdh chgh otah cmph vcmh shold 0 bias

* parked 8 pF sensor and its 10 pF shunt on vcm
csenr vcmr 0 18p
csend vcmd 0 18p

* the real OTA (unity gain on vcm) and comparator (auto-zero closed, strobe
* low, threshold input at 0.3 V) load the reference and ramped copies, so
* the preamplifier levels are judged as well as the bias currents
vblk sblk 0 {vdd}
vmor orefi otar 0
xotar vcmr oref oref orefi pdr sblk 0 ota
coref oref 0 2p
vmcr crefi cmpr 0
vvarr varr 0 0.3
xcmpr vcmr varr crefi sblk 0 0 pdr cref sblk 0 comparator
vmod oduti otad 0
xotad vcmd odut odut oduti 0 sdut 0 ota
codut odut 0 2p
vmcd cduti cmpd 0
vvard vard 0 0.3
xcmpd vcmd vard cduti sdut 0 0 0 cdut sdut 0 comparator

* hold copy: OTA and comparator bias stand-ins, diode-connected lvt pfet 4/1 each
vloadh lhold 0 {vdd}
xloh otah otah lhold lhold sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlch cmph cmph lhold lhold sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads on the bias lines
cwotar otar 0 50f
cwcmpr cmpr 0 50f
cwotad otad 0 50f
cwcmpd cmpd 0 50f

.control
set num_threads=1
save v(sref) i(vref) i(vblk) i(vmor) i(vmcr) i(vmod) i(vmcd) i(vhold) i(vloadh) i(vleak) v(vcmr) v(vcmd) v(xcmpr.o1a) v(xcmpd.o1a)
tran 5n 30u 0 20n

echo "measuring the reference copy"
let t = time
let last = length(t) - 1
let vsup = v(sref)[last]
let ref_ota = i(vmor)[last]
let ref_cmp = i(vmcr)[last]
let ref_vcm = v(vcmr)[last]
let ref_pre = v(xcmpr.o1a)[last]
let ref_ota_ua = ref_ota * 1e6
let ref_cmp_ua = ref_cmp * 1e6
echo "ib_ota_ua = $&ref_ota_ua"
echo "ib_cmp_ua = $&ref_cmp_ua"
echo "vcm_v = $&ref_vcm"
echo "preamp_v = $&ref_pre"

* reference must itself be running, else everything below is void
let ref_ok = (ref_ota gt 5e-6) & (ref_cmp gt 2.5e-6) & (ref_vcm gt 0.4) & (ref_pre gt 0.2)

echo "comparing the ramped copy against the reference"
let err_ota = abs(i(vmod) - ref_ota) / ref_ota
let err_cmp = abs(i(vmcd) - ref_cmp) / ref_cmp
let err_vcm = abs(v(vcmd) - ref_vcm)
let err_pre = abs(v(xcmpd.o1a) - ref_pre)
let bad = (err_ota gt 0.01) | (err_cmp gt 0.01) | (err_vcm gt 0.03) | (err_pre gt 0.01 * ref_pre)
let dut_ota_ua = i(vmod)[last] * 1e6
let dut_cmp_ua = i(vmcd)[last] * 1e6
let dut_vcm = v(vcmd)[last]
echo "ramp_ib_ota_ua = $&dut_ota_ua"
echo "ramp_ib_cmp_ua = $&dut_cmp_ua"
echo "ramp_vcm_v = $&dut_vcm"
let dut_pre = v(xcmpd.o1a)[last]
echo "ramp_preamp_v = $&dut_pre"

* Take ready from the last bad-to-good crossing after the ramp. A copy still bad at the end never started.
let started = ref_ok & (bad[last] lt 0.5)
let ready = 1000
if started
  meas tran t_good when bad=0.5 fall=last
  let ready = (t_good - 10u) * 1e6
  if ready lt 0
    let ready = 0
  end
end
echo "started = $&started"
echo "ready_us = $&ready"

echo "measuring wake from the pd edge"
let wake_bad_ib = (abs(i(vmor) - ref_ota) gt 0.01 * ref_ota) | (abs(i(vmcr) - ref_cmp) gt 0.01 * ref_cmp)
let wake_bad_vcm = abs(v(vcmr) - ref_vcm) gt 0.03
let wake_bad_pre = abs(v(xcmpr.o1a) - ref_pre) gt 0.01 * ref_pre
meas tran t_ib when wake_bad_ib=0.5 fall=last
meas tran t_vcm when wake_bad_vcm=0.5 fall=last
meas tran t_pre when wake_bad_pre=0.5 fall=last
let wake_bias_us = (t_ib - 0.5u) * 1e6
let wake_vcm_us = (t_vcm - 0.5u) * 1e6
echo "wake_bias_us = $&wake_bias_us"
echo "wake_vcm_us = $&wake_vcm_us"
let wake_preamp_us = (t_pre - 0.5u) * 1e6
echo "wake_preamp_us = $&wake_preamp_us"

echo "measuring supply and leakage"
let pd_current = -i(vref) - i(vblk)
meas tran pd_idd avg pd_current from=0.3u to=0.45u
let pd_leak_na = pd_idd * 1e9
echo "pd_leak_na = $&pd_leak_na"
let core_uw = -i(vhold)[last] * vsup * 1e6
let load_uw = -i(vloadh)[last] * vsup * 1e6
let divider_uw = (-i(vref)[last] * vsup * 1e6) - core_uw
let average_uw = core_uw + load_uw + divider_uw * 3 / 250
echo "bias_core_uw = $&core_uw"
echo "bias_load_uw = $&load_uw"
echo "divider_on_uw = $&divider_uw"
echo "bias_average_uw = $&average_uw"
let hold_leak_pa = i(vleak)[0] * 1e12
let droop_uv = abs(hold_leak_pa) * 1e-12 * 320u / 40p * 1e6
echo "hold_leak_pa = $&hold_leak_pa"
echo "vcm_droop_320us_uv = $&droop_uv"
.endc
.end
