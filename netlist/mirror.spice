* mirror, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt mirror TAIL NBIAS EN BIAS[2] BIAS[1] BIAS[0] VSS
XDL VSS VSS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMB2_1 DB2 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XMA_1 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMB1_1 DB1 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XMB2_2 DB2 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XMA_2 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMB0_1 DB0 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XMA_3 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMB2_3 DB2 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XMB1_2 DB1 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XMA_4 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMB2_4 DB2 NBIAS VSS VSS sg13_lv_nmos w=13.44u l=0.7u ng=2
XDR VSS VSS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMSA TAIL EN DA VSS sg13_lv_nmos w=112u l=0.13u ng=2
XMSB0 TAIL BIAS[0] DB0 VSS sg13_lv_nmos w=26.88u l=0.13u ng=1
XMSB1 TAIL BIAS[1] DB1 VSS sg13_lv_nmos w=53.76u l=0.13u ng=1
XMSB2 TAIL BIAS[2] DB2 VSS sg13_lv_nmos w=107.52u l=0.13u ng=2
.ends mirror
