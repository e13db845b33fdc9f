* Integrator core charge per CONVERT clock
.include spice/integrator.spice
.include spice/flomant.spice

* Array unit, CM and one VCM reservoir plate on a 1 V/us ramp, for their values in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vcmcap cmcap 0 pwl(0 0 1u 1 1.01u 0)
xcmcap cmcap 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
vplate plate 0 pwl(0 0 1u 1 1.01u 0)
xplate plate 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=39.85

* One core with its bias, clock phases, drivers and top-level switches, in CONVERT
* of a sensor conversion. The C1 pair's left plates take l1vr to l2vss, which the
* instance joins either to the CONVERT drivers (d_*) or to a second driver that
* holds the pair as in SAMPLE (h_*).
.subckt core_convert clk high low rst_int vcm_chg l1vr l1vss l2vr l2vss
+ d_l1vr d_l1vss d_l2vr d_l2vss h_l1vr h_l1vss h_l2vr h_l2vss vdd

xbias low vcm_chg ib_ota ib_cmp vcm vdd 0 bias
* comparator bias stand-in, about 5 uA
rcmp ib_cmp vdd 100k
xnov clk low p1 p1e p2 p2e stb p1a vdd 0 nonoverlap

* CONVERT drivers: conv, hold_s and park_c high, every other enable low
xdrv clk p1 p1e p2 p2e low low high low low low
+ low low high low low low
+ d_l1vr d_l1vss g_r1vcm g_r1s d_l2vr d_l2vss
+ cxa_vr cxa_vss cxb_s cxb_vcm csa_vr csa_vss csb_s csb_vcm az vdd 0 swdrv

* holding drivers: c1_hold and conv_n high
xhold clk p1 p1e p2 p2e low low low high high low
+ low low low low low low
+ h_l1vr h_l1vss h_r1vcm h_r1s h_l2vr h_l2vss
+ h_cxa_vr h_cxa_vss h_cxb_s h_cxb_vcm h_csa_vr h_csa_vss h_csb_s h_csb_vcm h_az vdd 0 swdrv

xint s out out vcm vr ib_ota low p1e p2e p1e p2e rst_int p1a
+ l1vr l1vss g_r1vcm g_r1s l2vr l2vss g_r1vcm g_r1s csa csb vdd 0 integrator

* comparator input stand-in, 1 pF
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reference pin, 1 kohm and 10 pF
vrsrc vr_src 0 0.3
rvr vr_src vr 1k
cvr vr 0 10p

* sensor, 1.5 pF with its 10 pF shunt
cx cxa cxb 1.5p
cshunt cxb 0 10p

* sensor and standard capacitor switches of the top level
xplates cxa cxb csa csb s vcm vr cxa_vr cxa_vss cxb_s cxb_vcm low
+ csa_vr csa_vss csb_s csb_vcm high vdd 0 plate_switches
.ends core_convert

vdd vdd 0 {vdd}

* clock, 2 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_s clk 100

* static enables through 1 kohm
vhigh high_s 0 {vdd}
rhigh high_s high 1k
rlow low 0 1k

* VCM charged and C2 cleared for three clocks, then released after the clock edge
vrst rst_s 0 pwl(0 {vdd} 3.001u {vdd} 3.003u 0)
rrst rst_s rst_int 1k

* pair toggling, and pair held still
xconv clk high low rst_int rst_int c_l1vr c_l1vss c_l2vr c_l2vss
+ c_l1vr c_l1vss c_l2vr c_l2vss ch_l1vr ch_l1vss ch_l2vr ch_l2vss vdd core_convert
xstill clk high low rst_int rst_int s_l1vr s_l1vss s_l2vr s_l2vss
+ sd_l1vr sd_l1vss sd_l2vr sd_l2vss s_l1vr s_l1vss s_l2vr s_l2vss vdd core_convert

* Reuse a transistor's last evaluation while its voltages stay inside the
* tolerances, which saves a fifth to a quarter of the load time at tt. KLU
* solves the matrix in 120 s of CPU against 184 s at tt, with qc2 within
* 0.01 fC of the default solver's (design notes, "CI time").
.option bypass=1
.options klu
.tran 1n 19u 0 5n

.control
set num_threads=1
save v(vdd) i(vunit) i(vcmcap) i(vplate)
+ v(xstill.out) v(xstill.xint.q) v(xstill.s) v(xstill.vcm) v(xstill.vr) v(xstill.p1e) v(xstill.p2e)
+ v(xstill.xint.n) v(xconv.out) v(xconv.vcm) v(xconv.vr) v(xconv.p1e)
run

* A failed measure keeps its old value, so each one starts from a marker and is checked
let unset = 1e30
let failed = 0

echo "measuring dC, CM and a reservoir plate"
let i_unit = unset
let i_cm = unset
let i_plate = unset
meas tran i_unit avg i(vunit) from=0.2u to=0.8u
meas tran i_cm avg i(vcmcap) from=0.2u to=0.8u
meas tran i_plate avg i(vplate) from=0.2u to=0.8u
foreach m i_unit i_cm i_plate
  if $m gt 1e29
    let failed = failed + 1
  end
end
let unit_ff = -i_unit / 1e6 * 1e15
let cm_ff = -i_cm / 1e6 * 1e15
let plate_ff = -i_plate / 1e6 * 1e15
let c2_ff = 128 * unit_ff
echo "unit_ff = $&unit_ff"
echo "cm_ff = $&cm_ff"

* VCM at mid-P2: 20 reservoir plates, v3's 10, the sensor, its shunt and wiring
let cvcm_ff = 30 * plate_ff + 1500 + 10000 + 50

* Ten clocks from mid-P2 of clock 8, five clocks after the release at 3 us
let clocks = 10
let ta = 8.8e-6
let tb = 18.8e-6
let tc = tb - 1e-6
let half = v(vdd)[0] / 2
let vc2s = v(xstill.out) - v(xstill.xint.q)
let vouts = v(xstill.out) - v(xstill.vcm)
let vs = v(xstill.s) - v(xstill.vcm)
let voutc = v(xconv.out) - v(xconv.vcm)

echo "finding the phase edges of the last clock"
let t1f = unset
let t2r = unset
let c_t1f = unset
meas tran t1f when v(xstill.p1e)=$&half fall=1 td=$&tc
meas tran t2r when v(xstill.p2e)=$&half rise=1 td=$&tc
meas tran c_t1f when v(xconv.p1e)=$&half fall=1 td=$&tc
foreach m t1f t2r c_t1f
  if $m gt 1e29
    let failed = failed + 1
  end
end
let t1 = t1f - 1n
let t2 = t2r - 1n
let tgap = t2r - 3n
let c_t1 = c_t1f - 1n

echo "measuring the pair held still"
foreach m s_c2a s_c2b s_vcma s_vcmb s_vr s_c2c s_c2p1 s_c2gap s_sp1 s_sgap s_sp2 s_outp1 s_outp2
  let $m = unset
end
meas tran s_c2a find vc2s at=$&ta
meas tran s_c2b find vc2s at=$&tb
meas tran s_vcma find v(xstill.vcm) at=$&ta
meas tran s_vcmb find v(xstill.vcm) at=$&tb
meas tran s_vr find v(xstill.vr) at=$&t1
meas tran s_c2c find vc2s at=$&tc
meas tran s_c2p1 find vc2s at=$&t1
meas tran s_c2gap find vc2s at=$&t2
meas tran s_sp1 find vs at=$&t1
meas tran s_sgap find vs at=$&tgap
meas tran s_sp2 find vs at=$&tb
meas tran s_outp1 find vouts at=$&t1
meas tran s_outp2 find vouts at=$&tb
foreach m s_c2a s_c2b s_vcma s_vcmb s_vr s_c2c s_c2p1 s_c2gap s_sp1 s_sgap s_sp2 s_outp1 s_outp2
  if $m gt 1e29
    let failed = failed + 1
  end
end

* Signs: positive on C2 moves the output up, as a SAMPLE clock does
let dcvr = unit_ff * s_vr
let qc2_pct = 100 * c2_ff * (s_c2b - s_c2a) / clocks / dcvr
let vcm_step_uv = (s_vcmb - s_vcma) / clocks * 1e6
let qvcm_pct = 100 * cvcm_ff * vcm_step_uv * 1e-6 / dcvr
echo "dcvr_fc = $&dcvr"
echo "qc2_pct = $&qc2_pct"
echo "qvcm_pct = $&qvcm_pct"
echo "vcm_step_uv = $&vcm_step_uv"

* C2 in the last clock: P1 up to p1e falling, the s-q opening, then P2
let qc2_p1_pct = 100 * c2_ff * (s_c2p1 - s_c2c) / dcvr
let qc2_sq_open_pct = 100 * c2_ff * (s_c2gap - s_c2p1) / dcvr
let qc2_p2_pct = 100 * c2_ff * (s_c2b - s_c2gap) / dcvr
echo "qc2_p1_pct = $&qc2_p1_pct"
echo "qc2_sq_open_pct = $&qc2_sq_open_pct"
echo "qc2_p2_pct = $&qc2_p2_pct"

* summing node and output against VCM in the last clock
let s_p1_mv = s_sp1 * 1e3
let s_gap_mv = s_sgap * 1e3
let s_p2_mv = s_sp2 * 1e3
let out_p1_mv = s_outp1 * 1e3
let out_p2_mv = s_outp2 * 1e3
echo "s_p1_mv = $&s_p1_mv"
echo "s_gap_mv = $&s_gap_mv"
echo "s_p2_mv = $&s_p2_mv"
echo "out_p1_mv = $&out_p1_mv"
echo "out_p2_mv = $&out_p2_mv"
echo "vcm_v = $&s_vcmb"

echo "measuring the pair toggling"
foreach m c_outa c_outb c_vr c_vcma c_vcmb
  let $m = unset
end
meas tran c_outa find voutc at=$&ta
meas tran c_outb find voutc at=$&tb
meas tran c_vr find v(xconv.vr) at=$&c_t1
meas tran c_vcma find v(xconv.vcm) at=$&ta
meas tran c_vcmb find v(xconv.vcm) at=$&tb
foreach m c_outa c_outb c_vr c_vcma c_vcmb
  if $m gt 1e29
    let failed = failed + 1
  end
end
let dcvr_c = unit_ff * c_vr
let step_mv = (c_outa - c_outb) / clocks * 1e3
let step_ideal_mv = dcvr_c / (c2_ff + cm_ff) * 1e3
let step_pct = 100 * step_mv / step_ideal_mv
let qvcm_convert_pct = 100 * cvcm_ff * (c_vcmb - c_vcma) / clocks / dcvr_c
echo "step_mv = $&step_mv"
echo "step_ideal_mv = $&step_ideal_mv"
echo "step_pct = $&step_pct"
echo "qvcm_convert_pct = $&qvcm_convert_pct"

echo "failed_measures = $&failed"
.endc
.end
