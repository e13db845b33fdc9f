* Capacitor array
.subckt caparray c2_top c2_bot c1_top c1_bot c1d_top c1d_bot cs_top cs_bot c3_top c3_bot c4_top c4_bot cm_top cm_bot vss

* A unit is 50.0 fF at tt, (4.85 + 0.15 um)^2 at 2 fF/um2. The top plate c0 faces the sensitive node.

* C2, 128 units
xc2_0 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_1 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_2 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_3 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_4 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_5 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_6 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_7 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_8 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_9 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_10 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_11 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_12 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_13 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_14 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_15 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_16 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_17 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_18 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_19 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_20 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_21 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_22 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_23 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_24 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_25 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_26 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_27 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_28 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_29 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_30 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_31 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_32 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_33 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_34 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_35 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_36 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_37 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_38 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_39 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_40 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_41 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_42 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_43 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_44 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_45 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_46 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_47 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_48 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_49 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_50 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_51 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_52 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_53 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_54 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_55 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_56 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_57 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_58 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_59 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_60 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_61 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_62 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_63 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_64 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_65 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_66 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_67 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_68 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_69 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_70 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_71 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_72 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_73 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_74 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_75 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_76 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_77 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_78 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_79 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_80 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_81 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_82 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_83 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_84 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_85 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_86 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_87 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_88 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_89 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_90 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_91 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_92 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_93 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_94 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_95 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_96 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_97 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_98 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_99 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_100 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_101 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_102 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_103 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_104 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_105 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_106 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_107 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_108 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_109 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_110 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_111 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_112 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_113 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_114 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_115 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_116 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_117 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_118 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_119 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_120 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_121 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_122 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_123 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_124 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_125 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_126 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2_127 c2_top c2_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* C1, 10 units
xc1_0 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_1 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_2 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_3 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_4 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_5 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_6 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_7 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_8 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1_9 c1_top c1_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* C1 plus dC, 11 units
xc1d_0 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_1 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_2 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_3 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_4 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_5 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_6 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_7 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_8 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_9 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1d_10 c1d_top c1d_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Cs, 39 units and one trimmed unit of 3.75 um (30.4 fF). The drawn array's
* wiring adds 19.6 fF between csb and csa (pex), so the trimmed unit makes the
* standard 40 units, 2 pF, with its wiring counted.
xcs_0 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_1 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_2 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_3 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_4 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_5 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_6 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_7 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_8 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_9 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_10 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_11 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_12 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_13 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_14 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_15 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_16 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_17 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_18 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_19 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_20 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_21 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_22 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_23 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_24 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_25 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_26 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_27 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_28 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_29 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_30 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_31 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_32 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_33 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_34 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_35 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_36 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_37 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_38 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs_39 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75

* C3, 1 pF output sample
xc3 c3_top c3_bot sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* C4, 2 pF offset store, large against the OTA input capacitance
* Both plates are sensitive here, so the bottom plate goes to s, away from the OTA input.
xc4 c4_top c4_bot sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* CM, 200 fF, feedback path during the non-overlap gap
* A single unit gave about three times the output drift in P2.
xcm cm_top cm_bot sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends caparray
