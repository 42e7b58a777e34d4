* xcpair, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt xcpair TANKP TANKN TAIL VSS
XDL VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMA1 TANKP TANKN TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMB1 TANKN TANKP TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMB2 TANKN TANKP TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMA2 TANKP TANKN TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=6
XDR VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
.ends xcpair
