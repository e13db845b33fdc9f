* Conversion controller in d_cosim
* The controller is the Verilated RTL (make cosim). Its outputs leave through
* bridges that swing to the corner's VDD, and its inputs are read at half the
* supply. controller_kit takes each enable on through a kit buf_1, whose output
* stage is that of the routed flops which drive the enables, with 10 fF of
* estimated wire.

.include $ROOT/build/kit/drive.spice

.subckt controller clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd

ain [clk rst_n start cal cmp] [dclk drst_n dstart dcal dcmp] controller_in
.model controller_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

* The shim lists the output ports as build/cosim/_obj_dir/outputs.h does,
* out_res before out_ctl, each from its MSB; the Makefile checks that order.
actrl [dclk drst_n dstart dcal dcmp]
+ [dexp2 dexp1 dexp0 dmant7 dmant6 dmant5 dmant4 dmant3 dmant2 dmant1 dmant0
+ ddone dbusy dovf dunf
+ dpd dvcm_chg drst_int daz_en daz_last dct_var dconv dconv_n dc1_hold dc1_idle
+ dpre_s dsamp_s dhold_s dpark_s dpre_c dsamp_c dhold_c dpark_c] null controller_rtl
.model controller_rtl d_cosim simulation="$ROOT/build/cosim/flomant_cosim.so" delay=300p

aout [dpd dvcm_chg drst_int daz_en daz_last dct_var dconv dconv_n dc1_hold dc1_idle
+ dpre_s dsamp_s dhold_s dpark_s dpre_c dsamp_c dhold_c dpark_c
+ dexp2 dexp1 dexp0 dmant7 dmant6 dmant5 dmant4 dmant3 dmant2 dmant1 dmant0
+ ddone dbusy dovf dunf]
+ [pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf] controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=300p t_fall=300p
.ends controller

.subckt controller_kit clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd
xrtl clk rst_n start cal cmp
+ b_pd b_vcm_chg b_rst_int b_az_en b_az_last b_ct_var b_conv b_conv_n b_c1_hold b_c1_idle
+ b_pre_s b_samp_s b_hold_s b_park_s b_pre_c b_samp_c b_hold_c b_park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd controller

* Enable drivers and wires
xbpd      b_pd      0 0 vdd vdd pd      sky130_fd_sc_hd__buf_1
xbvcmchg  b_vcm_chg 0 0 vdd vdd vcm_chg sky130_fd_sc_hd__buf_1
xbrstint  b_rst_int 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_1
xbazen    b_az_en   0 0 vdd vdd az_en   sky130_fd_sc_hd__buf_1
xbazlast  b_az_last 0 0 vdd vdd az_last sky130_fd_sc_hd__buf_1
xbctvar   b_ct_var  0 0 vdd vdd ct_var  sky130_fd_sc_hd__buf_1
xbconv    b_conv    0 0 vdd vdd conv    sky130_fd_sc_hd__buf_1
xbconvn   b_conv_n  0 0 vdd vdd conv_n  sky130_fd_sc_hd__buf_1
xbc1hold  b_c1_hold 0 0 vdd vdd c1_hold sky130_fd_sc_hd__buf_1
xbc1idle  b_c1_idle 0 0 vdd vdd c1_idle sky130_fd_sc_hd__buf_1
xbpres    b_pre_s   0 0 vdd vdd pre_s   sky130_fd_sc_hd__buf_1
xbsamps   b_samp_s  0 0 vdd vdd samp_s  sky130_fd_sc_hd__buf_1
xbholds   b_hold_s  0 0 vdd vdd hold_s  sky130_fd_sc_hd__buf_1
xbparks   b_park_s  0 0 vdd vdd park_s  sky130_fd_sc_hd__buf_1
xbprec    b_pre_c   0 0 vdd vdd pre_c   sky130_fd_sc_hd__buf_1
xbsampc   b_samp_c  0 0 vdd vdd samp_c  sky130_fd_sc_hd__buf_1
xbholdc   b_hold_c  0 0 vdd vdd hold_c  sky130_fd_sc_hd__buf_1
xbparkc   b_park_c  0 0 vdd vdd park_c  sky130_fd_sc_hd__buf_1
cwpd      pd      0 10f
cwvcmchg  vcm_chg 0 10f
cwrstint  rst_int 0 10f
cwazen    az_en   0 10f
cwazlast  az_last 0 10f
cwctvar   ct_var  0 10f
cwconv    conv    0 10f
cwconvn   conv_n  0 10f
cwc1hold  c1_hold 0 10f
cwc1idle  c1_idle 0 10f
cwpres    pre_s   0 10f
cwsamps   samp_s  0 10f
cwholds   hold_s  0 10f
cwparks   park_s  0 10f
cwprec    pre_c   0 10f
cwsampc   samp_c  0 10f
cwholdc   hold_c  0 10f
cwparkc   park_c  0 10f
.ends controller_kit
