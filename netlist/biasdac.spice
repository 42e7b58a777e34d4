* biasdac, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt biasdac EN BIAS[2] BIAS[1] BIAS[0] NBIAS VDD VSS
XMR DR NBIAS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMRS NBIAS EN DR VSS sg13_lv_nmos w=14u l=0.13u ng=1
XMK1 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMK2 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMK3 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMK4 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=40u l=0.3u ng=2
XMPM NBIAS PBIAS VDD VDD sg13_lv_pmos w=40u l=0.3u ng=2
XDL VSS VSS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XDR VSS VSS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMOP PBIAS EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSP START ENB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMSN START NBIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMSI PBIAS START NBIAS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMSO START ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDA SA EN VSS VSS sg13_lv_nmos w=19.5u l=0.13u ng=1
XMDB0 SB0 BIAS[0] VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMDB1 SB1 BIAS[1] VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMDB2 SB2 BIAS[2] VSS VSS sg13_lv_nmos w=12u l=0.13u ng=1
XRA_1 SK SA VSS rppd w=0.5u l=14.5u
XRA_2 SK SA VSS rppd w=0.5u l=14.5u
XRA_3 SK SA VSS rppd w=0.5u l=14.5u
XRA_4 SK SA VSS rppd w=0.5u l=14.5u
XRA_5 SK SA VSS rppd w=0.5u l=14.5u
XRA_6 SK SA VSS rppd w=0.5u l=14.5u
XRB0_1 SK SB0 VSS rppd w=0.5u l=14.5u
XRB1_1 SK SB1 VSS rppd w=0.5u l=14.5u
XRB1_2 SK SB1 VSS rppd w=0.5u l=14.5u
XRB2_1 SK SB2 VSS rppd w=0.5u l=14.5u
XRB2_2 SK SB2 VSS rppd w=0.5u l=14.5u
XRB2_3 SK SB2 VSS rppd w=0.5u l=14.5u
XRB2_4 SK SB2 VSS rppd w=0.5u l=14.5u
XRH SK SA VSS rppd w=0.5u l=29u
.ends biasdac
