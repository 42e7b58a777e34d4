* Ideal stand-in of capbank with S switches, CF always on and bit k of 2^k CU switched across the tank
.subckt capbank TANKP TANKN CAP[7] CAP[6] CAP[5] CAP[4] CAP[3] CAP[2] CAP[1] CAP[0] VDD VSS
.param cu=5e-15 cf=200e-15
.model bitswitch sw vt=0.6 vh=0.1 ron=1 roff=1g
CF TANKP TANKN {cf}
C0 TANKP BIT0 {1*cu}
S0 BIT0 TANKN CAP[0] VSS bitswitch
C1 TANKP BIT1 {2*cu}
S1 BIT1 TANKN CAP[1] VSS bitswitch
C2 TANKP BIT2 {4*cu}
S2 BIT2 TANKN CAP[2] VSS bitswitch
C3 TANKP BIT3 {8*cu}
S3 BIT3 TANKN CAP[3] VSS bitswitch
C4 TANKP BIT4 {16*cu}
S4 BIT4 TANKN CAP[4] VSS bitswitch
C5 TANKP BIT5 {32*cu}
S5 BIT5 TANKN CAP[5] VSS bitswitch
C6 TANKP BIT6 {64*cu}
S6 BIT6 TANKN CAP[6] VSS bitswitch
C7 TANKP BIT7 {128*cu}
S7 BIT7 TANKN CAP[7] VSS bitswitch
.ends capbank
