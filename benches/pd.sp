* Power-down current, clock running
* The whole circuit sits in IDLE after reset. Copies of each block, held in
* the same IDLE levels on supplies of their own, give the split by block.

.include spice/integrator.spice
.include spice/flomant.spice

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
rstart start 0 100
rcal cal 0 100

cx cxa cxb 8p
cshunt cxb 0 10p

xdut clk cxa cxb vr var cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c vdd 0 flomant

* Controller as kit-cell transistors from the routed netlist (make ctrl)
* A 0 V source in its supply gives its own current, which idd_ua includes.
vctrl vdd vdd_ctrl 0
xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd_ctrl 0 flomant_ctrl

* IDLE levels for the block copies
vhi hi 0 {vdd}
vlo lo 0 0

* Bias
vdd_bias vdd_bias 0 {vdd}
xbias hi lo b_ibota b_ibcmp b_vcm vdd_bias 0 bias
* Non-overlap generator with the clock running
vdd_nov vdd_nov 0 {vdd}
xnov clk hi n_p1 n_p1e n_p2 n_p2e n_stb n_p1a vdd_nov 0 nonoverlap
* Switch drivers
vdd_drv vdd_drv 0 {vdd}
xdrv clk lo lo lo lo lo lo lo hi lo hi
+ lo lo lo lo lo lo
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd_drv 0 swdrv
* Integrator core with its switches
vdd_int vdd_int 0 {vdd}
xint i_s i_out i_out i_vcm vr i_ib hi lo lo lo lo lo lo
+ lo hi hi lo lo hi hi lo i_csa i_csb vdd_int 0 integrator
* Comparator
vdd_cmp vdd_cmp 0 {vdd}
xcmp i_out var c_ib lo hi lo hi c_out vdd_cmp 0 comparator
* Sensor and standard switches, the standard plates on the core's csa and csb
vdd_sw vdd_sw 0 {vdd}
xsw sw_a sw_b i_csa i_csb i_s i_vcm vr lo hi lo lo hi
+ lo hi lo lo hi vdd_sw 0 plate_switches
ci_vcm i_vcm 0 40p

* Average four idle clocks from 10 us. In a 20 us run at ff_hot the 2 us
* averages from 10 us on agreed within 0.01%, and the 8 to 10 us one was 1.8%
* high. KLU factors the controller's transistor matrix in a fraction of the
* default solver's time, and this deck has no .noise, which KLU would break.
.options klu
.tran 5n 14u 0 50n

.control
set num_threads=1
save i(vdd) i(vctrl) v(busy) i(vdd_bias) i(vdd_nov) i(vdd_drv) i(vdd_int) i(vdd_cmp) i(vdd_sw) v(pd)
run
meas tran pd_level find v(pd) at=13u
meas tran busy_level find v(busy) at=13u
meas tran i_total avg i(vdd) from=10u to=14u
meas tran i_ctrl avg i(vctrl) from=10u to=14u
meas tran i_bias avg i(vdd_bias) from=10u to=14u
meas tran i_nov avg i(vdd_nov) from=10u to=14u
meas tran i_drv avg i(vdd_drv) from=10u to=14u
meas tran i_int avg i(vdd_int) from=10u to=14u
meas tran i_cmp avg i(vdd_cmp) from=10u to=14u
meas tran i_sw avg i(vdd_sw) from=10u to=14u
let idd_ua = -i_total * 1e6
let controller_na = i_ctrl * 1e9
let bias_na = -i_bias * 1e9
let nonoverlap_na = -i_nov * 1e9
let swdrv_na = -i_drv * 1e9
let integrator_na = -i_int * 1e9
let comparator_na = -i_cmp * 1e9
let switches_na = -i_sw * 1e9
echo "pd_level_v = $&pd_level"
echo "busy_level_v = $&busy_level"
echo "idd_ua = $&idd_ua"
echo "controller_na = $&controller_na"
echo "bias_na = $&bias_na"
echo "nonoverlap_na = $&nonoverlap_na"
echo "swdrv_na = $&swdrv_na"
echo "integrator_na = $&integrator_na"
echo "comparator_na = $&comparator_na"
echo "switches_na = $&switches_na"
.endc
.end
