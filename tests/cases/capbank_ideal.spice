* Ideal stand-in of capbank, CF always on and bit k of 2^k CU switched across the tank
* Switch with B sources, since an S switch reads off in .ac whatever its control
.subckt capbank TANKP TANKN CAP[7] CAP[6] CAP[5] CAP[4] CAP[3] CAP[2] CAP[1] CAP[0] VDD VSS
.param cu=5e-15 cf=200e-15 msb=128 ron=1 roff=1e9
CF TANKP TANKN {cf}
C0 TANKP BIT0 {1*cu}
B0 BIT0 TANKN I = V(BIT0,TANKN) * (V(CAP[0],VSS) > 0.6 ? 1/ron : 1/roff)
C1 TANKP BIT1 {2*cu}
B1 BIT1 TANKN I = V(BIT1,TANKN) * (V(CAP[1],VSS) > 0.6 ? 1/ron : 1/roff)
C2 TANKP BIT2 {4*cu}
B2 BIT2 TANKN I = V(BIT2,TANKN) * (V(CAP[2],VSS) > 0.6 ? 1/ron : 1/roff)
C3 TANKP BIT3 {8*cu}
B3 BIT3 TANKN I = V(BIT3,TANKN) * (V(CAP[3],VSS) > 0.6 ? 1/ron : 1/roff)
C4 TANKP BIT4 {16*cu}
B4 BIT4 TANKN I = V(BIT4,TANKN) * (V(CAP[4],VSS) > 0.6 ? 1/ron : 1/roff)
C5 TANKP BIT5 {32*cu}
B5 BIT5 TANKN I = V(BIT5,TANKN) * (V(CAP[5],VSS) > 0.6 ? 1/ron : 1/roff)
C6 TANKP BIT6 {64*cu}
B6 BIT6 TANKN I = V(BIT6,TANKN) * (V(CAP[6],VSS) > 0.6 ? 1/ron : 1/roff)
C7 TANKP BIT7 {msb*cu}
B7 BIT7 TANKN I = V(BIT7,TANKN) * (V(CAP[7],VSS) > 0.6 ? 1/ron : 1/roff)
.ends capbank
