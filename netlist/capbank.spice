* capbank, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt capbank TANKP TANKN CAP[7] CAP[6] CAP[5] CAP[4] CAP[3] CAP[2] CAP[1] CAP[0] VDD VSS
XCPPAD_1 TANKP VSS cap_cmim w=1.92u l=1.92u
XCPA1_1 TANKP A1 cap_cmim w=1.92u l=1.92u
XCPA2_1 TANKP A2 cap_cmim w=1.92u l=1.92u
XCPA2_2 TANKP A2 cap_cmim w=1.92u l=1.92u
XCPA3_1 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA3_2 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA3_3 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA3_4 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA4_1 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_2 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_3 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_4 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_5 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_6 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_7 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_8 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA5_1 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_2 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_3 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_4 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_5 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_6 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_7 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_8 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_9 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_10 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_11 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_12 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_13 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_14 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_15 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_16 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA6_1 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_2 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_3 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_4 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_5 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_6 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_7 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_8 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_9 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_10 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_11 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_12 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_13 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_14 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_15 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_16 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_17 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_18 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_19 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_20 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_21 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_22 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_23 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_24 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_25 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_26 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_27 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_28 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_29 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_30 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_31 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_32 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA7_1 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_2 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_3 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_4 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_5 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_6 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_7 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_8 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_9 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_10 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_11 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_12 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_13 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_14 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_15 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_16 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_17 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_18 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_19 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_20 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_21 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_22 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_23 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_24 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_25 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_26 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_27 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_28 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_29 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_30 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_31 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_32 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_33 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_34 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_35 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_36 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_37 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_38 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_39 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_40 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_41 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_42 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_43 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_44 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_45 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_46 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_47 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_48 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_49 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_50 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_51 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_52 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_53 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_54 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_55 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_56 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_57 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_58 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_59 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_60 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_61 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_62 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_63 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_64 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA0_1 TANKP A0 cap_cmim w=1.92u l=1.92u
XCPA7_65 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_66 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_67 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_68 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_69 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_70 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_71 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_72 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_73 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_74 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_75 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_76 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_77 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_78 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_79 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_80 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_81 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_82 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_83 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_84 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_85 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_86 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_87 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_88 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_89 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_90 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_91 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_92 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_93 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_94 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_95 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_96 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_97 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_98 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_99 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_100 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_101 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_102 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_103 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_104 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_105 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_106 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_107 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_108 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_109 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_110 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_111 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_112 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_113 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_114 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_115 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_116 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_117 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_118 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_119 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_120 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_121 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_122 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_123 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_124 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_125 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_126 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_127 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA7_128 TANKP A7 cap_cmim w=1.92u l=1.92u
XCPA6_33 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_34 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_35 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_36 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_37 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_38 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_39 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_40 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_41 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_42 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_43 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_44 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_45 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_46 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_47 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_48 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_49 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_50 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_51 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_52 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_53 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_54 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_55 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_56 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_57 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_58 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_59 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_60 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_61 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_62 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_63 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA6_64 TANKP A6 cap_cmim w=1.92u l=1.92u
XCPA5_17 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_18 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_19 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_20 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_21 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_22 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_23 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_24 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_25 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_26 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_27 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_28 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_29 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_30 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_31 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA5_32 TANKP A5 cap_cmim w=1.92u l=1.92u
XCPA4_9 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_10 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_11 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_12 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_13 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_14 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_15 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA4_16 TANKP A4 cap_cmim w=1.92u l=1.92u
XCPA3_5 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA3_6 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA3_7 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA3_8 TANKP A3 cap_cmim w=1.92u l=1.92u
XCPA2_3 TANKP A2 cap_cmim w=1.92u l=1.92u
XCPA2_4 TANKP A2 cap_cmim w=1.92u l=1.92u
XCPA1_2 TANKP A1 cap_cmim w=1.92u l=1.92u
XCPPAD_2 TANKP VSS cap_cmim w=1.92u l=1.92u
XCNPAD_1 TANKN VSS cap_cmim w=1.92u l=1.92u
XCNB1_1 TANKN B1 cap_cmim w=1.92u l=1.92u
XCNB2_1 TANKN B2 cap_cmim w=1.92u l=1.92u
XCNB2_2 TANKN B2 cap_cmim w=1.92u l=1.92u
XCNB3_1 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB3_2 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB3_3 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB3_4 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB4_1 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_2 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_3 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_4 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_5 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_6 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_7 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_8 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB5_1 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_2 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_3 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_4 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_5 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_6 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_7 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_8 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_9 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_10 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_11 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_12 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_13 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_14 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_15 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_16 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB6_1 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_2 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_3 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_4 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_5 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_6 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_7 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_8 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_9 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_10 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_11 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_12 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_13 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_14 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_15 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_16 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_17 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_18 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_19 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_20 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_21 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_22 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_23 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_24 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_25 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_26 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_27 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_28 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_29 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_30 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_31 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_32 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB7_1 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_2 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_3 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_4 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_5 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_6 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_7 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_8 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_9 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_10 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_11 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_12 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_13 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_14 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_15 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_16 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_17 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_18 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_19 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_20 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_21 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_22 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_23 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_24 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_25 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_26 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_27 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_28 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_29 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_30 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_31 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_32 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_33 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_34 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_35 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_36 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_37 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_38 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_39 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_40 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_41 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_42 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_43 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_44 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_45 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_46 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_47 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_48 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_49 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_50 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_51 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_52 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_53 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_54 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_55 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_56 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_57 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_58 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_59 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_60 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_61 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_62 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_63 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_64 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB0_1 TANKN B0 cap_cmim w=1.92u l=1.92u
XCNB7_65 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_66 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_67 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_68 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_69 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_70 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_71 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_72 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_73 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_74 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_75 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_76 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_77 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_78 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_79 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_80 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_81 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_82 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_83 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_84 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_85 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_86 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_87 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_88 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_89 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_90 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_91 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_92 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_93 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_94 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_95 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_96 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_97 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_98 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_99 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_100 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_101 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_102 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_103 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_104 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_105 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_106 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_107 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_108 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_109 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_110 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_111 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_112 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_113 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_114 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_115 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_116 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_117 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_118 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_119 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_120 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_121 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_122 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_123 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_124 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_125 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_126 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_127 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB7_128 TANKN B7 cap_cmim w=1.92u l=1.92u
XCNB6_33 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_34 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_35 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_36 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_37 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_38 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_39 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_40 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_41 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_42 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_43 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_44 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_45 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_46 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_47 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_48 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_49 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_50 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_51 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_52 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_53 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_54 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_55 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_56 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_57 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_58 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_59 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_60 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_61 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_62 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_63 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB6_64 TANKN B6 cap_cmim w=1.92u l=1.92u
XCNB5_17 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_18 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_19 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_20 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_21 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_22 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_23 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_24 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_25 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_26 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_27 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_28 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_29 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_30 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_31 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB5_32 TANKN B5 cap_cmim w=1.92u l=1.92u
XCNB4_9 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_10 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_11 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_12 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_13 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_14 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_15 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB4_16 TANKN B4 cap_cmim w=1.92u l=1.92u
XCNB3_5 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB3_6 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB3_7 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB3_8 TANKN B3 cap_cmim w=1.92u l=1.92u
XCNB2_3 TANKN B2 cap_cmim w=1.92u l=1.92u
XCNB2_4 TANKN B2 cap_cmim w=1.92u l=1.92u
XCNB1_2 TANKN B1 cap_cmim w=1.92u l=1.92u
XCNPAD_2 TANKN VSS cap_cmim w=1.92u l=1.92u
XMS7 A7 CAP[7] B7 VSS sg13_lv_nmos w=345.54u l=0.13u ng=13
XMS6 A6 CAP[6] B6 VSS sg13_lv_nmos w=172.83u l=0.13u ng=7
XMS5 A5 CAP[5] B5 VSS sg13_lv_nmos w=86.4u l=0.13u ng=3
XMS4 A4 CAP[4] B4 VSS sg13_lv_nmos w=43.2u l=0.13u ng=3
XMS3 A3 CAP[3] B3 VSS sg13_lv_nmos w=21.6u l=0.13u ng=1
XMS2 A2 CAP[2] B2 VSS sg13_lv_nmos w=10.8u l=0.13u ng=1
XMS1 A1 CAP[1] B1 VSS sg13_lv_nmos w=5.4u l=0.13u ng=1
XMS0 A0 CAP[0] B0 VSS sg13_lv_nmos w=2.7u l=0.13u ng=1
XMN7 X7 CAP[7] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7 X7 CAP[7] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN6 X6 CAP[6] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP6 X6 CAP[6] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN5 X5 CAP[5] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP5 X5 CAP[5] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN4 X4 CAP[4] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4 X4 CAP[4] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3 X3 CAP[3] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP3 X3 CAP[3] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN2 X2 CAP[2] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 X2 CAP[2] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 X1 CAP[1] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 X1 CAP[1] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN0 X0 CAP[0] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP0 X0 CAP[0] VMID VMID sg13_lv_pmos w=0.5u l=0.13u ng=1
XRA7 A7 X7 VSS rppd w=0.5u l=60u
XRB7 B7 X7 VSS rppd w=0.5u l=60u
XRA6 A6 X6 VSS rppd w=0.5u l=60u
XRB6 B6 X6 VSS rppd w=0.5u l=60u
XRA5 A5 X5 VSS rppd w=0.5u l=60u
XRB5 B5 X5 VSS rppd w=0.5u l=60u
XRA4 A4 X4 VSS rppd w=0.5u l=60u
XRB4 B4 X4 VSS rppd w=0.5u l=60u
XRA3 A3 X3 VSS rppd w=0.5u l=60u
XRB3 B3 X3 VSS rppd w=0.5u l=60u
XRA2 A2 X2 VSS rppd w=0.5u l=60u
XRB2 B2 X2 VSS rppd w=0.5u l=60u
XRA1 A1 X1 VSS rppd w=0.5u l=60u
XRB1 B1 X1 VSS rppd w=0.5u l=60u
XRA0 A0 X0 VSS rppd w=0.5u l=60u
XRB0 B0 X0 VSS rppd w=0.5u l=60u
XRTOP VDD VMID VSS rppd w=0.5u l=60u
XRBOTTOM VMID VSS VSS rppd w=0.5u l=60u
.ends capbank
