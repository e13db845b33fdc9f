* Conversion bench, enables through kit cells
.include benches/controller.inc
xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd controller
.include benches/conv_body.inc
