* Integrator core charge per SAMPLE clock of a sensor conversion
.include spice/integrator.spice
.include spice/flomant.spice

* Array unit on a 1 V/us ramp, for its value in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* One core with its bias, clock phases, drivers and top-level switches, in SAMPLE:
* the sense plate of the sensor (samp_s) or of Cs (samp_c) goes to the summing
* node in P1 and to VCM in P2, and the C1 pair is held precharged. pre_s drives
* the sensor's drive plate between VR and VSS, or, held low, parks it at VSS, so
* that the sense plate and its shunt move only the switches' charge. Cs's drive
* plate stays at VSS. park_s and park_c hold the unused plate at VSS.
.subckt core_sample clk high low rst_int vcm_chg pre_s samp_s park_s samp_c park_c vdd cx=0.3p

xbias low vcm_chg ib_ota ib_cmp vcm vdd 0 bias
* comparator bias stand-in, about 5 uA
rcmp ib_cmp vdd 100k
xnov clk low p1 p1e p2 p2e stb p1a vdd 0 nonoverlap

* SAMPLE drivers: conv_n and c1_hold high, the sense plates' enables from the ports
xdrv clk p1 p1e p2 p2e low low low high high low
+ pre_s samp_s low low samp_c low
+ g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss
+ cxa_vr cxa_vss cxb_s cxb_vcm csa_vr csa_vss csb_s csb_vcm az vdd 0 swdrv

xint s out out vcm vr ib_ota low p1e p2e p1e p2e rst_int p1a
+ g_l1vr g_l1vss g_r1vcm g_r1s g_l2vr g_l2vss g_r1vcm g_r1s csa csb vdd 0 integrator

* comparator input stand-in, 1 pF
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reference pin, 1 kohm and 10 pF
vrsrc vr_src 0 0.3
rvr vr_src vr 1k
cvr vr 0 10p

* sensor with its 10 pF shunt
cx cxa cxb {cx}
cshunt cxb 0 10p

* sensor and standard capacitor switches of the top level
xplates cxa cxb csa csb s vcm vr cxa_vr cxa_vss cxb_s cxb_vcm park_s
+ csa_vr csa_vss csb_s csb_vcm park_c vdd 0 plate_switches
.ends core_sample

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

* 0.3 pF sensor transferring, its sense plate switching with the drive plate
* parked, and Cs's sense plate switching with its drive plate at VSS
xdrive clk high low rst_int rst_int high high low low high vdd core_sample cx=0.3p
xstill clk high low rst_int rst_int low high low low high vdd core_sample cx=0.3p
xstd   clk high low rst_int rst_int low low high high low vdd core_sample cx=0.3p

* Reuse a transistor's last evaluation while its voltages stay inside the
* tolerances, which saves a fifth to a quarter of the load time at tt. KLU
* solves the matrix in 114 s of CPU against 181 s at tt, with qsample within
* 0.012 fC of the default solver's (design notes, "CI time").
.option bypass=1
.options klu
.tran 1n 15.3u 0 5n

.control
set num_threads=1
save v(vdd) i(vunit)
+ v(xstill.out) v(xstill.xint.q) v(xstill.s) v(xstill.vcm) v(xstill.cxb) v(xstill.p1e) v(xstill.p2e)
+ v(xdrive.out) v(xdrive.xint.q) v(xdrive.vcm) v(xdrive.vr) v(xdrive.p1e)
+ v(xstd.out) v(xstd.xint.q)

* Settle at a looser truncation error until 5.3 us, a clock and a half before the
* first measure, and go on at ngspice's default of 7, so that every figure comes
* from the part at the default.
option trtol=20
stop when time gt 5.3e-6
run
delete all
option trtol=7
resume

* A failed measure keeps its old value, so each one starts from a marker and is checked
let unset = 1e30
let failed = 0

let i_unit = unset
meas tran i_unit avg i(vunit) from=0.2u to=0.8u
if i_unit gt 1e29
  let failed = failed + 1
end
let unit_ff = -i_unit / 1e6 * 1e15
let c2_ff = 128 * unit_ff
echo "unit_ff = $&unit_ff"

* Eight clocks from mid-P2 of clock 6, three clocks after the release at 3 us.
* The driven output rises about 14 mV a clock, 0.3 V over the run.
let clocks = 8
let ta = 6.8e-6
let tb = 14.8e-6
let tc = tb - 1e-6
let half = v(vdd)[0] / 2
let vc2s = v(xstill.out) - v(xstill.xint.q)
let vc2d = v(xdrive.out) - v(xdrive.xint.q)
let vc2t = v(xstd.out) - v(xstd.xint.q)
let vs = v(xstill.s) - v(xstill.vcm)
let vb = v(xstill.cxb) - v(xstill.vcm)

echo "finding the phase edges of the last clock"
let t1f = unset
let t2f = unset
let d_t1f = unset
meas tran t1f when v(xstill.p1e)=$&half fall=1 td=$&tc
meas tran t2f when v(xstill.p2e)=$&half fall=1 td=$&tc
meas tran d_t1f when v(xdrive.p1e)=$&half fall=1 td=$&tc
foreach m t1f t2f d_t1f
  if $m gt 1e29
    let failed = failed + 1
  end
end
let t1 = t1f - 1n
let t2 = t2f - 1n
let t2a = t2f + 5n

echo "measuring the drive plate parked"
foreach m s_c2a s_c2b s_vcma s_vcmb s_sp1 s_bp2 s_bp2a s_c2p s_c2p1
  let $m = unset
end
meas tran s_c2a find vc2s at=$&ta
meas tran s_c2b find vc2s at=$&tb
meas tran s_vcma find v(xstill.vcm) at=$&ta
meas tran s_vcmb find v(xstill.vcm) at=$&tb
meas tran s_sp1 find vs at=$&t1
meas tran s_bp2 find vb at=$&t2
meas tran s_bp2a find vb at=$&t2a
meas tran s_c2p find vc2s at=$&tc
meas tran s_c2p1 find vc2s at=$&t1
foreach m s_c2a s_c2b s_vcma s_vcmb s_sp1 s_bp2 s_bp2a s_c2p s_c2p1
  if $m gt 1e29
    let failed = failed + 1
  end
end

echo "measuring Cs's plate switching"
let t_c2a = unset
let t_c2b = unset
meas tran t_c2a find vc2t at=$&ta
meas tran t_c2b find vc2t at=$&tb
foreach m t_c2a t_c2b
  if $m gt 1e29
    let failed = failed + 1
  end
end

echo "measuring the sensor transferring"
foreach m d_c2a d_c2b d_vr
  let $m = unset
end
meas tran d_c2a find vc2d at=$&ta
meas tran d_c2b find vc2d at=$&tb
meas tran d_vr find v(xdrive.vr) at=$&t1
foreach m d_c2a d_c2b d_vr
  if $m gt 1e29
    let failed = failed + 1
  end
end

* Signs: positive on C2 moves the output up, as a SAMPLE clock does.
* Percentages are of the 0.3 pF sensor's Cx*Vr, the charge each transfer should move.
let cxvr_fc = 300 * d_vr
let qsample_fc = c2_ff * (s_c2b - s_c2a) / clocks
let qsample_pct = 100 * qsample_fc / cxvr_fc
let qtransfer_pct = 100 * c2_ff * (d_c2b - d_c2a) / clocks / cxvr_fc
let vcm_step_uv = (s_vcmb - s_vcma) / clocks * 1e6
echo "cxvr_fc = $&cxvr_fc"
echo "qsample_fc = $&qsample_fc"
echo "qsample_pct = $&qsample_pct"
echo "qtransfer_pct = $&qtransfer_pct"

* Cs's plate, as a percentage of the 2 pF standard's Cs*Vr
let qstandard_fc = c2_ff * (t_c2b - t_c2a) / clocks
let qstandard_pct = 100 * qstandard_fc / (40 * unit_ff * d_vr)
echo "qstandard_fc = $&qstandard_fc"
echo "qstandard_pct = $&qstandard_pct"
echo "vcm_step_uv = $&vcm_step_uv"

* Where it lands: C2 in the last P1 and from then to the end of the clock, the
* summing node at the end of P1 and the sense plate either side of its release in P2
let qc2_p1_fc = c2_ff * (s_c2p1 - s_c2p)
let qc2_rest_fc = c2_ff * (s_c2b - s_c2p1)
let s_p1_uv = s_sp1 * 1e6
let cxb_p2_uv = s_bp2 * 1e6
let cxb_open_uv = s_bp2a * 1e6
echo "qc2_p1_fc = $&qc2_p1_fc"
echo "qc2_rest_fc = $&qc2_rest_fc"
echo "s_p1_uv = $&s_p1_uv"
echo "cxb_p2_uv = $&cxb_p2_uv"
echo "cxb_open_uv = $&cxb_open_uv"

echo "failed_measures = $&failed"
.endc
.end
