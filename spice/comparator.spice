* Auto-zeroed comparator
.subckt comparator in var ibp az ctsel stb pd out vdd vss

* control buffers
xlogic az ctsel stb pd azg ctp ctn stbb pdb settled vdd vss comparator_logic

* bias rails
xbias ibp pd pdb nbias vdd vss comparator_bias

* input and threshold capacitors, reference side
xinput in var x ctp ctn vss comparator_input
xref xr vss comparator_refcap

* first stage, closed on its own inputs during auto-zero
xpre x xr o1a o1b ibp nbias vdd vss comparator_preamp
xaza o1a x azg vss comparator_azswitch
xazb o1b xr azg vss comparator_azswitch

* second stage, latch and output register
xamp o1a o1b o2a o2b ibp vdd vss comparator_stage2
xlatch o2a o2b stbb la lb vdd vss comparator_latch
xreg la lb settled pd out vdd vss comparator_register
.ends comparator


.subckt comparator_logic az ctsel stb pd azg ctp ctn stbb pdb settled vdd vss
xpdb pdb pd vdd vss comparator_inv
xazb azb az vdd vss comparator_inv
xazg azg azb vdd vss comparator_inv
xctn ctn ctsel vdd vss comparator_inv
xctp ctp ctn vdd vss comparator_inv

* the latch evaluates only while stb is high and pd is low
xstbb stbb stb pdb vdd vss comparator_nand2

* Open the output register a few ns into evaluation. Both latch outputs rise
* together before they part, and a register that listened at once could be
* cleared by the losing side.
xdly1 stbd1 stbb vdd vss comparator_inv_slow
xdly2 stbd2 stbd1 vdd vss comparator_inv_slow
xdly3 settled stbd2 vdd vss comparator_inv_slow
.ends comparator_logic


* One PMOS unit (8/2) sources 2.5 uA and one NMOS unit (1/4) sinks 1.25 uA at tt.
.subckt comparator_bias ibp pd pdb nbias vdd vss

* input diode, two units for the 5 uA the bias block sinks
xpd1 ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd2 ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpclamp ibp pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire ibp vss 20f

* NMOS rail, one PMOS unit into two NMOS units
xpn nbias ibp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnclamp nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_bias


* Ca is 25 units of 22 fF and a 3 fF trim plate, and Ct is 25 units. Ct/Ca =
* 0.994 centres the sample trip in 120 to 128 counts over the corners and the
* crossings of supply, temperature and R and C with the drawn integrator core,
* CM's switch and the quieter OTA (trip bench; 1.011 put it at 123.9 to 128.9
* over the crossings, and 0.977 at 119.1 to 120.5 on an older core). Above 128
* a sensor at the top of an exponent band is normalised, and under 120 a 1.5 pF
* sensor trips at n = 2.
* Top plates face x and bottom plates face the driven nodes.
.subckt comparator_input in var x ctp ctn vss

* Ca, 25 units
xca1 x in comparator_unitcap
xca2 x in comparator_unitcap
xca3 x in comparator_unitcap
xca4 x in comparator_unitcap
xca5 x in comparator_unitcap
xca6 x in comparator_unitcap
xca7 x in comparator_unitcap
xca8 x in comparator_unitcap
xca9 x in comparator_unitcap
xca10 x in comparator_unitcap
xca11 x in comparator_unitcap
xca12 x in comparator_unitcap
xca13 x in comparator_unitcap
xca14 x in comparator_unitcap
xca15 x in comparator_unitcap
xca16 x in comparator_unitcap
xca17 x in comparator_unitcap
xca18 x in comparator_unitcap
xca19 x in comparator_unitcap
xca20 x in comparator_unitcap
xca21 x in comparator_unitcap
xca22 x in comparator_unitcap
xca23 x in comparator_unitcap
xca24 x in comparator_unitcap
xca25 x in comparator_unitcap

* Ct, 25 units
xct1 x t comparator_unitcap
xct2 x t comparator_unitcap
xct3 x t comparator_unitcap
xct4 x t comparator_unitcap
xct5 x t comparator_unitcap
xct6 x t comparator_unitcap
xct7 x t comparator_unitcap
xct8 x t comparator_unitcap
xct9 x t comparator_unitcap
xct10 x t comparator_unitcap
xct11 x t comparator_unitcap
xct12 x t comparator_unitcap
xct13 x t comparator_unitcap
xct14 x t comparator_unitcap
xct15 x t comparator_unitcap
xct16 x t comparator_unitcap
xct17 x t comparator_unitcap
xct18 x t comparator_unitcap
xct19 x t comparator_unitcap
xct20 x t comparator_unitcap
xct21 x t comparator_unitcap
xct22 x t comparator_unitcap
xct23 x t comparator_unitcap
xct24 x t comparator_unitcap
xct25 x t comparator_unitcap
xcatrim x in sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* Ct bottom plate to var or to ground, NMOS only since t stays at or below 0.3 V
xtvar t ctp var vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgnd t ctn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated bottom-plate loads, 15% of each array
cbin in vss 75f
cbt t vss 75f
* estimated wire load on x
cwx x vss 5f
.ends comparator_input

.subckt comparator_unitcap top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
.ends comparator_unitcap


* Matches the 50 units on x, less the 6 fF trim plate, so that the two auto-zero switches see the same
* load and inject the same charge.
.subckt comparator_refcap xr vss
xcr xr vss sky130_fd_pr__cap_mim_m3_1 w=23.25 l=23.25
cwx xr vss 5f
.ends comparator_refcap


* PMOS pair loaded by resistors in parallel with current sinks. The sinks
* take 3.75 of the 5 uA each side carries, so the 440 kohm loads set a common
* mode of about 0.55 V while giving a gain near 30. Long sinks keep their
* transconductance, and so their share of the offset, low.
.subckt comparator_preamp x xr oa ob pbias nbias vdd vss

* tail, four units for 10 uA
xt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, wide for weak inversion and long for output resistance
xma oa x tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmb ob xr tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* sinks, three units each side
xsa1 oa nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 oa nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa3 oa nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 ob nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 ob nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 ob nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads
xra oa vss vss sky130_fd_pr__res_high_po_0p35 l=473
xrb ob vss vss sky130_fd_pr__res_high_po_0p35 l=473

* compensation, sets the dominant pole of the auto-zero loop
xcca oa vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccb ob vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends comparator_preamp


* Minimum NMOS, so that its charge injection stays near 0.2 fC.
.subckt comparator_azswitch o x g vss
xm o g x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_azswitch


* Resistor-loaded PMOS pair, gain near 8. Its offset is divided by the
* first stage gain and the latch offset by both.
.subckt comparator_stage2 ia ib oa ob pbias vdd vss

* tail, two units for 5 uA
xt1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pair, 32 um2 each for matching
xma oa ia tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb ob ib tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads, 260 kohm for a 0.65 V common mode
xra oa vss vss sky130_fd_pr__res_high_po_0p35 l=280
xrb ob vss vss sky130_fd_pr__res_high_po_0p35 l=280
.ends comparator_stage2


* StrongARM latch with a PMOS input pair, since its inputs sit near 0.5 V.
* It resets both outputs low while stbb is high.
.subckt comparator_latch ia ib stbb la lb vdd vss

* clocked tail
xtail tail stbb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xia da ia tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib db ib tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
xpa la lb da vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb lb la db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna la lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb lb la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
xrla la stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrlb lb stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrda da stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdb db stbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_latch


* Set-reset latch, set by lb and cleared by la or pd, that listens to the
* latch only while settled is high. Both halves are the same gate so that la
* and lb see the same load. A 10% load mismatch on the latch outputs gave
* about 75 mV of latch offset.
.subckt comparator_register la lb settled pd out vdd vss
xq q la settled pd qb vdd vss comparator_gated_nor
xqb qb lb settled vss q vdd vss comparator_gated_nor
xout out qb vdd vss comparator_inv
.ends comparator_register


.subckt comparator_inv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends comparator_inv

.subckt comparator_nand2 y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw y vss 1f
.ends comparator_nand2

* Delay stage, about 1.5 ns at tt
.subckt comparator_inv_slow y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_inv_slow

* y = !((a & en) | b | c)
.subckt comparator_gated_nor y a en b c vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpen m1 en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* series pair doubled to match the single pull-downs
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnen mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw y vss 1f
.ends comparator_gated_nor
