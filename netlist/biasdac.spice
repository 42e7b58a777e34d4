* biasdac, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt biasdac EN NBIAS VDD VSS
XMR DR NBIAS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMRS NBIAS EN DR VSS sg13_lv_nmos w=14u l=0.13u ng=1
XMK1 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMK2 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMK3 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMK4 PBIAS NBIAS SK VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=0.3u ng=1
XMPM NBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=0.3u ng=1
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
XRK SK VSS VSS rppd w=2u l=5u
.ends biasdac
