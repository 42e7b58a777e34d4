* mirror, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt mirror TAIL NBIAS EN VSS
XDL VSS VSS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMA_1 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_2 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_3 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_4 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_5 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_6 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_7 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XMA_8 DA NBIAS VSS VSS sg13_lv_nmos w=14u l=0.7u ng=2
XDR VSS VSS VSS VSS sg13_lv_nmos w=7u l=0.7u ng=1
XMSA TAIL EN DA VSS sg13_lv_nmos w=224u l=0.13u ng=4
.ends mirror
