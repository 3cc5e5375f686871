* dac_array: one side of the split-capacitor dac

.subckt dac_array TOP LSB B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BH BQ VSSA

* msb array, 6 x 6 um units (55 fF, 0.17% sigma)
xcb11_0 TOP B11 cap_cmim w=6u l=6u
xcb11_1 TOP B11 cap_cmim w=6u l=6u
xcb11_2 TOP B11 cap_cmim w=6u l=6u
xcb11_3 TOP B11 cap_cmim w=6u l=6u
xcb11_4 TOP B11 cap_cmim w=6u l=6u
xcb11_5 TOP B11 cap_cmim w=6u l=6u
xcb11_6 TOP B11 cap_cmim w=6u l=6u
xcb11_7 TOP B11 cap_cmim w=6u l=6u
xcb11_8 TOP B11 cap_cmim w=6u l=6u
xcb11_9 TOP B11 cap_cmim w=6u l=6u
xcb11_10 TOP B11 cap_cmim w=6u l=6u
xcb11_11 TOP B11 cap_cmim w=6u l=6u
xcb11_12 TOP B11 cap_cmim w=6u l=6u
xcb11_13 TOP B11 cap_cmim w=6u l=6u
xcb11_14 TOP B11 cap_cmim w=6u l=6u
xcb11_15 TOP B11 cap_cmim w=6u l=6u
xcb11_16 TOP B11 cap_cmim w=6u l=6u
xcb11_17 TOP B11 cap_cmim w=6u l=6u
xcb11_18 TOP B11 cap_cmim w=6u l=6u
xcb11_19 TOP B11 cap_cmim w=6u l=6u
xcb11_20 TOP B11 cap_cmim w=6u l=6u
xcb11_21 TOP B11 cap_cmim w=6u l=6u
xcb11_22 TOP B11 cap_cmim w=6u l=6u
xcb11_23 TOP B11 cap_cmim w=6u l=6u
xcb11_24 TOP B11 cap_cmim w=6u l=6u
xcb11_25 TOP B11 cap_cmim w=6u l=6u
xcb11_26 TOP B11 cap_cmim w=6u l=6u
xcb11_27 TOP B11 cap_cmim w=6u l=6u
xcb11_28 TOP B11 cap_cmim w=6u l=6u
xcb11_29 TOP B11 cap_cmim w=6u l=6u
xcb11_30 TOP B11 cap_cmim w=6u l=6u
xcb11_31 TOP B11 cap_cmim w=6u l=6u
xcb11_32 TOP B11 cap_cmim w=6u l=6u
xcb11_33 TOP B11 cap_cmim w=6u l=6u
xcb11_34 TOP B11 cap_cmim w=6u l=6u
xcb11_35 TOP B11 cap_cmim w=6u l=6u
xcb11_36 TOP B11 cap_cmim w=6u l=6u
xcb11_37 TOP B11 cap_cmim w=6u l=6u
xcb11_38 TOP B11 cap_cmim w=6u l=6u
xcb11_39 TOP B11 cap_cmim w=6u l=6u
xcb11_40 TOP B11 cap_cmim w=6u l=6u
xcb11_41 TOP B11 cap_cmim w=6u l=6u
xcb11_42 TOP B11 cap_cmim w=6u l=6u
xcb11_43 TOP B11 cap_cmim w=6u l=6u
xcb11_44 TOP B11 cap_cmim w=6u l=6u
xcb11_45 TOP B11 cap_cmim w=6u l=6u
xcb11_46 TOP B11 cap_cmim w=6u l=6u
xcb11_47 TOP B11 cap_cmim w=6u l=6u
xcb11_48 TOP B11 cap_cmim w=6u l=6u
xcb11_49 TOP B11 cap_cmim w=6u l=6u
xcb11_50 TOP B11 cap_cmim w=6u l=6u
xcb11_51 TOP B11 cap_cmim w=6u l=6u
xcb11_52 TOP B11 cap_cmim w=6u l=6u
xcb11_53 TOP B11 cap_cmim w=6u l=6u
xcb11_54 TOP B11 cap_cmim w=6u l=6u
xcb11_55 TOP B11 cap_cmim w=6u l=6u
xcb11_56 TOP B11 cap_cmim w=6u l=6u
xcb11_57 TOP B11 cap_cmim w=6u l=6u
xcb11_58 TOP B11 cap_cmim w=6u l=6u
xcb11_59 TOP B11 cap_cmim w=6u l=6u
xcb11_60 TOP B11 cap_cmim w=6u l=6u
xcb11_61 TOP B11 cap_cmim w=6u l=6u
xcb11_62 TOP B11 cap_cmim w=6u l=6u
xcb11_63 TOP B11 cap_cmim w=6u l=6u
xcb11_64 TOP B11 cap_cmim w=6u l=6u
xcb11_65 TOP B11 cap_cmim w=6u l=6u
xcb11_66 TOP B11 cap_cmim w=6u l=6u
xcb11_67 TOP B11 cap_cmim w=6u l=6u
xcb11_68 TOP B11 cap_cmim w=6u l=6u
xcb11_69 TOP B11 cap_cmim w=6u l=6u
xcb11_70 TOP B11 cap_cmim w=6u l=6u
xcb11_71 TOP B11 cap_cmim w=6u l=6u
xcb11_72 TOP B11 cap_cmim w=6u l=6u
xcb11_73 TOP B11 cap_cmim w=6u l=6u
xcb11_74 TOP B11 cap_cmim w=6u l=6u
xcb11_75 TOP B11 cap_cmim w=6u l=6u
xcb11_76 TOP B11 cap_cmim w=6u l=6u
xcb11_77 TOP B11 cap_cmim w=6u l=6u
xcb11_78 TOP B11 cap_cmim w=6u l=6u
xcb11_79 TOP B11 cap_cmim w=6u l=6u
xcb11_80 TOP B11 cap_cmim w=6u l=6u
xcb11_81 TOP B11 cap_cmim w=6u l=6u
xcb11_82 TOP B11 cap_cmim w=6u l=6u
xcb11_83 TOP B11 cap_cmim w=6u l=6u
xcb11_84 TOP B11 cap_cmim w=6u l=6u
xcb11_85 TOP B11 cap_cmim w=6u l=6u
xcb11_86 TOP B11 cap_cmim w=6u l=6u
xcb11_87 TOP B11 cap_cmim w=6u l=6u
xcb11_88 TOP B11 cap_cmim w=6u l=6u
xcb11_89 TOP B11 cap_cmim w=6u l=6u
xcb11_90 TOP B11 cap_cmim w=6u l=6u
xcb11_91 TOP B11 cap_cmim w=6u l=6u
xcb11_92 TOP B11 cap_cmim w=6u l=6u
xcb11_93 TOP B11 cap_cmim w=6u l=6u
xcb11_94 TOP B11 cap_cmim w=6u l=6u
xcb11_95 TOP B11 cap_cmim w=6u l=6u
xcb11_96 TOP B11 cap_cmim w=6u l=6u
xcb11_97 TOP B11 cap_cmim w=6u l=6u
xcb11_98 TOP B11 cap_cmim w=6u l=6u
xcb11_99 TOP B11 cap_cmim w=6u l=6u
xcb11_100 TOP B11 cap_cmim w=6u l=6u
xcb11_101 TOP B11 cap_cmim w=6u l=6u
xcb11_102 TOP B11 cap_cmim w=6u l=6u
xcb11_103 TOP B11 cap_cmim w=6u l=6u
xcb11_104 TOP B11 cap_cmim w=6u l=6u
xcb11_105 TOP B11 cap_cmim w=6u l=6u
xcb11_106 TOP B11 cap_cmim w=6u l=6u
xcb11_107 TOP B11 cap_cmim w=6u l=6u
xcb11_108 TOP B11 cap_cmim w=6u l=6u
xcb11_109 TOP B11 cap_cmim w=6u l=6u
xcb11_110 TOP B11 cap_cmim w=6u l=6u
xcb11_111 TOP B11 cap_cmim w=6u l=6u
xcb11_112 TOP B11 cap_cmim w=6u l=6u
xcb11_113 TOP B11 cap_cmim w=6u l=6u
xcb11_114 TOP B11 cap_cmim w=6u l=6u
xcb11_115 TOP B11 cap_cmim w=6u l=6u
xcb11_116 TOP B11 cap_cmim w=6u l=6u
xcb11_117 TOP B11 cap_cmim w=6u l=6u
xcb11_118 TOP B11 cap_cmim w=6u l=6u
xcb11_119 TOP B11 cap_cmim w=6u l=6u
xcb11_120 TOP B11 cap_cmim w=6u l=6u
xcb11_121 TOP B11 cap_cmim w=6u l=6u
xcb11_122 TOP B11 cap_cmim w=6u l=6u
xcb11_123 TOP B11 cap_cmim w=6u l=6u
xcb11_124 TOP B11 cap_cmim w=6u l=6u
xcb11_125 TOP B11 cap_cmim w=6u l=6u
xcb11_126 TOP B11 cap_cmim w=6u l=6u
xcb11_127 TOP B11 cap_cmim w=6u l=6u
xcb10_0 TOP B10 cap_cmim w=6u l=6u
xcb10_1 TOP B10 cap_cmim w=6u l=6u
xcb10_2 TOP B10 cap_cmim w=6u l=6u
xcb10_3 TOP B10 cap_cmim w=6u l=6u
xcb10_4 TOP B10 cap_cmim w=6u l=6u
xcb10_5 TOP B10 cap_cmim w=6u l=6u
xcb10_6 TOP B10 cap_cmim w=6u l=6u
xcb10_7 TOP B10 cap_cmim w=6u l=6u
xcb10_8 TOP B10 cap_cmim w=6u l=6u
xcb10_9 TOP B10 cap_cmim w=6u l=6u
xcb10_10 TOP B10 cap_cmim w=6u l=6u
xcb10_11 TOP B10 cap_cmim w=6u l=6u
xcb10_12 TOP B10 cap_cmim w=6u l=6u
xcb10_13 TOP B10 cap_cmim w=6u l=6u
xcb10_14 TOP B10 cap_cmim w=6u l=6u
xcb10_15 TOP B10 cap_cmim w=6u l=6u
xcb10_16 TOP B10 cap_cmim w=6u l=6u
xcb10_17 TOP B10 cap_cmim w=6u l=6u
xcb10_18 TOP B10 cap_cmim w=6u l=6u
xcb10_19 TOP B10 cap_cmim w=6u l=6u
xcb10_20 TOP B10 cap_cmim w=6u l=6u
xcb10_21 TOP B10 cap_cmim w=6u l=6u
xcb10_22 TOP B10 cap_cmim w=6u l=6u
xcb10_23 TOP B10 cap_cmim w=6u l=6u
xcb10_24 TOP B10 cap_cmim w=6u l=6u
xcb10_25 TOP B10 cap_cmim w=6u l=6u
xcb10_26 TOP B10 cap_cmim w=6u l=6u
xcb10_27 TOP B10 cap_cmim w=6u l=6u
xcb10_28 TOP B10 cap_cmim w=6u l=6u
xcb10_29 TOP B10 cap_cmim w=6u l=6u
xcb10_30 TOP B10 cap_cmim w=6u l=6u
xcb10_31 TOP B10 cap_cmim w=6u l=6u
xcb10_32 TOP B10 cap_cmim w=6u l=6u
xcb10_33 TOP B10 cap_cmim w=6u l=6u
xcb10_34 TOP B10 cap_cmim w=6u l=6u
xcb10_35 TOP B10 cap_cmim w=6u l=6u
xcb10_36 TOP B10 cap_cmim w=6u l=6u
xcb10_37 TOP B10 cap_cmim w=6u l=6u
xcb10_38 TOP B10 cap_cmim w=6u l=6u
xcb10_39 TOP B10 cap_cmim w=6u l=6u
xcb10_40 TOP B10 cap_cmim w=6u l=6u
xcb10_41 TOP B10 cap_cmim w=6u l=6u
xcb10_42 TOP B10 cap_cmim w=6u l=6u
xcb10_43 TOP B10 cap_cmim w=6u l=6u
xcb10_44 TOP B10 cap_cmim w=6u l=6u
xcb10_45 TOP B10 cap_cmim w=6u l=6u
xcb10_46 TOP B10 cap_cmim w=6u l=6u
xcb10_47 TOP B10 cap_cmim w=6u l=6u
xcb10_48 TOP B10 cap_cmim w=6u l=6u
xcb10_49 TOP B10 cap_cmim w=6u l=6u
xcb10_50 TOP B10 cap_cmim w=6u l=6u
xcb10_51 TOP B10 cap_cmim w=6u l=6u
xcb10_52 TOP B10 cap_cmim w=6u l=6u
xcb10_53 TOP B10 cap_cmim w=6u l=6u
xcb10_54 TOP B10 cap_cmim w=6u l=6u
xcb10_55 TOP B10 cap_cmim w=6u l=6u
xcb10_56 TOP B10 cap_cmim w=6u l=6u
xcb10_57 TOP B10 cap_cmim w=6u l=6u
xcb10_58 TOP B10 cap_cmim w=6u l=6u
xcb10_59 TOP B10 cap_cmim w=6u l=6u
xcb10_60 TOP B10 cap_cmim w=6u l=6u
xcb10_61 TOP B10 cap_cmim w=6u l=6u
xcb10_62 TOP B10 cap_cmim w=6u l=6u
xcb10_63 TOP B10 cap_cmim w=6u l=6u
xcb9_0 TOP B9 cap_cmim w=6u l=6u
xcb9_1 TOP B9 cap_cmim w=6u l=6u
xcb9_2 TOP B9 cap_cmim w=6u l=6u
xcb9_3 TOP B9 cap_cmim w=6u l=6u
xcb9_4 TOP B9 cap_cmim w=6u l=6u
xcb9_5 TOP B9 cap_cmim w=6u l=6u
xcb9_6 TOP B9 cap_cmim w=6u l=6u
xcb9_7 TOP B9 cap_cmim w=6u l=6u
xcb9_8 TOP B9 cap_cmim w=6u l=6u
xcb9_9 TOP B9 cap_cmim w=6u l=6u
xcb9_10 TOP B9 cap_cmim w=6u l=6u
xcb9_11 TOP B9 cap_cmim w=6u l=6u
xcb9_12 TOP B9 cap_cmim w=6u l=6u
xcb9_13 TOP B9 cap_cmim w=6u l=6u
xcb9_14 TOP B9 cap_cmim w=6u l=6u
xcb9_15 TOP B9 cap_cmim w=6u l=6u
xcb9_16 TOP B9 cap_cmim w=6u l=6u
xcb9_17 TOP B9 cap_cmim w=6u l=6u
xcb9_18 TOP B9 cap_cmim w=6u l=6u
xcb9_19 TOP B9 cap_cmim w=6u l=6u
xcb9_20 TOP B9 cap_cmim w=6u l=6u
xcb9_21 TOP B9 cap_cmim w=6u l=6u
xcb9_22 TOP B9 cap_cmim w=6u l=6u
xcb9_23 TOP B9 cap_cmim w=6u l=6u
xcb9_24 TOP B9 cap_cmim w=6u l=6u
xcb9_25 TOP B9 cap_cmim w=6u l=6u
xcb9_26 TOP B9 cap_cmim w=6u l=6u
xcb9_27 TOP B9 cap_cmim w=6u l=6u
xcb9_28 TOP B9 cap_cmim w=6u l=6u
xcb9_29 TOP B9 cap_cmim w=6u l=6u
xcb9_30 TOP B9 cap_cmim w=6u l=6u
xcb9_31 TOP B9 cap_cmim w=6u l=6u
xcb8_0 TOP B8 cap_cmim w=6u l=6u
xcb8_1 TOP B8 cap_cmim w=6u l=6u
xcb8_2 TOP B8 cap_cmim w=6u l=6u
xcb8_3 TOP B8 cap_cmim w=6u l=6u
xcb8_4 TOP B8 cap_cmim w=6u l=6u
xcb8_5 TOP B8 cap_cmim w=6u l=6u
xcb8_6 TOP B8 cap_cmim w=6u l=6u
xcb8_7 TOP B8 cap_cmim w=6u l=6u
xcb8_8 TOP B8 cap_cmim w=6u l=6u
xcb8_9 TOP B8 cap_cmim w=6u l=6u
xcb8_10 TOP B8 cap_cmim w=6u l=6u
xcb8_11 TOP B8 cap_cmim w=6u l=6u
xcb8_12 TOP B8 cap_cmim w=6u l=6u
xcb8_13 TOP B8 cap_cmim w=6u l=6u
xcb8_14 TOP B8 cap_cmim w=6u l=6u
xcb8_15 TOP B8 cap_cmim w=6u l=6u
xcb7_0 TOP B7 cap_cmim w=6u l=6u
xcb7_1 TOP B7 cap_cmim w=6u l=6u
xcb7_2 TOP B7 cap_cmim w=6u l=6u
xcb7_3 TOP B7 cap_cmim w=6u l=6u
xcb7_4 TOP B7 cap_cmim w=6u l=6u
xcb7_5 TOP B7 cap_cmim w=6u l=6u
xcb7_6 TOP B7 cap_cmim w=6u l=6u
xcb7_7 TOP B7 cap_cmim w=6u l=6u
xcb6_0 TOP B6 cap_cmim w=6u l=6u
xcb6_1 TOP B6 cap_cmim w=6u l=6u
xcb6_2 TOP B6 cap_cmim w=6u l=6u
xcb6_3 TOP B6 cap_cmim w=6u l=6u
xcb5_0 TOP B5 cap_cmim w=6u l=6u
xcb5_1 TOP B5 cap_cmim w=6u l=6u
xcb4_0 TOP B4 cap_cmim w=6u l=6u

* bridge
* the unit's width, its length set on the extracted lsb node so the span sits about 0.25% under
* one unit, leaving the residue at each 16-code boundary positive at every cap corner
xcbridge TOP LSB cap_cmim w=6u l=6.26u

* lsb array
xcb3_0 LSB B3 cap_cmim w=6u l=6u
xcb3_1 LSB B3 cap_cmim w=6u l=6u
xcb3_2 LSB B3 cap_cmim w=6u l=6u
xcb3_3 LSB B3 cap_cmim w=6u l=6u
xcb3_4 LSB B3 cap_cmim w=6u l=6u
xcb3_5 LSB B3 cap_cmim w=6u l=6u
xcb3_6 LSB B3 cap_cmim w=6u l=6u
xcb3_7 LSB B3 cap_cmim w=6u l=6u
xcb2_0 LSB B2 cap_cmim w=6u l=6u
xcb2_1 LSB B2 cap_cmim w=6u l=6u
xcb2_2 LSB B2 cap_cmim w=6u l=6u
xcb2_3 LSB B2 cap_cmim w=6u l=6u
xcb1_0 LSB B1 cap_cmim w=6u l=6u
xcb1_1 LSB B1 cap_cmim w=6u l=6u
xcb0_0 LSB B0 cap_cmim w=6u l=6u
* half and quarter units keep the unit's width
xcbh LSB BH cap_cmim w=6u l=3u
xcbq LSB BQ cap_cmim w=6u l=1.5u
xcterm LSB VSSA cap_cmim w=6u l=1.5u

.ends dac_array
