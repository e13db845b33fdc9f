* Shorted-electrode bench, enables from the controller's bridges
* The bridges take a fifth less CPU than the kit cells on these long runs, whose
* rows judge an OVF flag and a word to 4 counts.
.include benches/controller.inc
xctrl clk rst_n start cal cmp
+ pd vcm_chg rst_int az_en az_last ct_var conv conv_n c1_hold c1_idle
+ pre_s samp_s hold_s park_s pre_c samp_c hold_c park_c
+ exp2 exp1 exp0 mant7 mant6 mant5 mant4 mant3 mant2 mant1 mant0
+ done busy ovf unf vdd controller_bridged
.include benches/conv_body.inc
