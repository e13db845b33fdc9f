* Per-clock charge on C2 in SAMPLE and CONVERT, for mismatch samples
.include spice/integrator.spice
.include spice/flomant.spice

* Array unit on a 1 V/us ramp, for its value in this deck
vunit unit 0 pwl(0 0 1u 1 1.01u 0)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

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

* SAMPLE from 3 us with the drive plate parked, CONVERT from 6 us with the sense
* plate held on VCM. The enables change 2 ns after the rising clock edge, as the
* controller's do.
vconv conv_s 0 pwl(0 0 6.002u 0 6.004u {vdd})
rconv conv_s conv 1k
vconvn convn_s 0 pwl(0 {vdd} 6.002u {vdd} 6.004u 0)
rconvn convn_s conv_n 1k
vsamp samp_s 0 pwl(0 {vdd} 6.002u {vdd} 6.004u 0)
rsamp samp_s samp 1k
vhold hold_s 0 pwl(0 0 6.002u 0 6.004u {vdd})
rhold hold_s hold 1k

* Bias, clock phases and comparator bias stand-in of about 5 uA
xbias low rst_int ib_ota ib_cmp vcm vdd 0 bias
rcmp ib_cmp vdd 100k
xnov clk low p1 p1e p2 p2e stb p1a vdd 0 nonoverlap

* Drivers for the state's enables, and a second set that holds the C1 pair's
* left plates precharged, so that CONVERT moves no dC·Vr and C2 keeps only the
* switches' charge
xdrv clk p1 p1e p2 p2e low low conv conv_n high low
+ low samp hold low low low
+ d_l1vr d_l1vss g_r1vcm g_r1s d_l2vr d_l2vss
+ cxa_vr cxa_vss cxb_s cxb_vcm csa_vr csa_vss csb_s csb_vcm az vdd 0 swdrv
xhold clk p1 p1e p2 p2e low low low high high low
+ low low low low low low
+ h_l1vr h_l1vss h_r1vcm h_r1s h_l2vr h_l2vss
+ h_cxa_vr h_cxa_vss h_cxb_s h_cxb_vcm h_csa_vr h_csa_vss h_csb_s h_csb_vcm h_az vdd 0 swdrv

xint s out out vcm vr ib_ota low p1e p2e p1e p2e rst_int p1a
+ h_l1vr h_l1vss g_r1vcm g_r1s h_l2vr h_l2vss g_r1vcm g_r1s csa csb vdd 0 integrator

* comparator input stand-in, 1 pF
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reference pin, 1 kohm and 10 pF
vrsrc vr_src 0 0.3
rvr vr_src vr 1k
cvr vr 0 10p

* 1.5 pF sensor with its 10 pF shunt, Cs parked
cx cxa cxb 1.5p
cshunt cxb 0 10p
xplates cxa cxb csa csb s vcm vr cxa_vr cxa_vss cxb_s cxb_vcm low
+ csa_vr csa_vss csb_s csb_vcm high vdd 0 plate_switches

.option bypass=1
.options klu
.tran 1n 7.9u 0 5n

.control
set num_threads=1
save v(vdd) i(vunit) v(out) v(xint.q) v(vr)

* Settle the reset clocks at a loose truncation error, and run from 3.8 us, a
* clock before the first measure, at reltol 1e-5 and the default trtol. The
* output's level is only good to reltol of itself, about 50 uV at 1e-4, which is
* 0.3 fC on C2, and 1e-5 reads a clock's charge within 0.01 fC.
option trtol=20
stop when time gt 3.8e-6
run
delete all
option reltol=1e-5 trtol=7
resume

* A failed measure keeps its old value, so each one starts from a marker and is checked
let unset = 1e30
let failed = 0

echo "measuring the array unit"
let i_unit = unset
meas tran i_unit avg i(vunit) from=0.2u to=0.8u
if i_unit gt 1e29
  let failed = failed + 1
end
let unit_ff = -i_unit / 1e6 * 1e15
let c2_ff = 128 * unit_ff
echo "unit_ff = $&unit_ff"

* One clock of each state, mid-P2 to mid-P2: the third SAMPLE clock, whose P1
* starts at 5.04 us, and the second CONVERT clock, whose P1 starts at 7.04 us.
* Under ten mismatch seeds at ff_hot the second SAMPLE clock still differed
* from the third by up to 0.025 fC, and the second CONVERT clock from the third
* by under 0.005 fC, so the deck measures CONVERT's second clock and ends there.
echo "measuring C2 over a clock of each state"
let vc2 = v(out) - v(xint.q)
foreach m c2_s0 c2_s1 c2_c0 c2_c1 vr_level
  let $m = unset
end
meas tran c2_s0 find vc2 at=4.8u
meas tran c2_s1 find vc2 at=5.8u
meas tran c2_c0 find vc2 at=6.8u
meas tran c2_c1 find vc2 at=7.8u
meas tran vr_level find v(vr) at=7.4u
foreach m c2_s0 c2_s1 c2_c0 c2_c1 vr_level
  if $m gt 1e29
    let failed = failed + 1
  end
end

* Signs: positive on C2 moves the output up, as a SAMPLE clock does
let dcvr = unit_ff * vr_level
let qsample_fc = c2_ff * (c2_s1 - c2_s0)
let qconvert_fc = c2_ff * (c2_c1 - c2_c0)
let qsample_pct = 100 * qsample_fc / dcvr
let qconvert_pct = 100 * qconvert_fc / dcvr
echo "dcvr_fc = $&dcvr"
echo "qsample_fc = $&qsample_fc"
echo "qconvert_fc = $&qconvert_fc"
echo "qsample_pct = $&qsample_pct"
echo "qconvert_pct = $&qconvert_pct"
echo "failed_measures = $&failed"
.endc
.end
