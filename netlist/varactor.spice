* varactor, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt varactor TANKP TANKN VCTRL CAP[7] CAP[6] VDD VSS
XCCAP TANKP GAP cap_cmim w=35.1u l=35.1u
XCCBP TANKP GBP cap_cmim w=23.7u l=23.7u
XCCCP TANKP GCP cap_cmim w=14.1u l=14.1u
XCCDP TANKP GDP cap_cmim w=9.4u l=9.4u
XCCEP TANKP GEP cap_cmim w=20.1u l=20.1u
XCCFP TANKP GFP cap_cmim w=13.1u l=13.1u
XCCAN TANKN GAN cap_cmim w=35.1u l=35.1u
XCCBN TANKN GBN cap_cmim w=23.7u l=23.7u
XCCCN TANKN GCN cap_cmim w=14.1u l=14.1u
XCCDN TANKN GDN cap_cmim w=9.4u l=9.4u
XCCEN TANKN GEN cap_cmim w=20.1u l=20.1u
XCCFN TANKN GFN cap_cmim w=13.1u l=13.1u
XCDWB WB VSS cap_cmim w=25u l=25u
XMVAP1 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP2 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP3 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP4 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP5 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP6 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP7 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP8 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP9 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP10 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP11 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP12 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP13 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP14 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP15 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP16 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP17 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP18 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP19 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP20 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP21 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP22 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP23 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP24 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP25 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP26 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP27 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP28 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP29 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP30 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP31 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP32 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP33 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP34 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP35 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP36 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP37 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP38 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP39 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP40 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP41 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP42 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP43 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP44 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP45 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP46 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP47 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP48 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP49 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP50 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP51 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP52 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP53 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP54 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP55 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP56 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP57 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP58 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP59 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP60 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP61 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP62 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP63 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP64 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP65 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP66 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP67 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP68 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP69 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP70 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP71 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP72 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP73 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP74 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP75 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP76 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP77 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP78 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP79 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAP80 VDD GAP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP1 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP2 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP3 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP4 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP5 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP6 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP7 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP8 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP9 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP10 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP11 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP12 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP13 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP14 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP15 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP16 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP17 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP18 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP19 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP20 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP21 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP22 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP23 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP24 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP25 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP26 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP27 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP28 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP29 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP30 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP31 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP32 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP33 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP34 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP35 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBP36 WB GBP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP1 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP2 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP3 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP4 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP5 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP6 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP7 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP8 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP9 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP10 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP11 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCP12 VDD GCP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVDP1 WB GDP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDP2 WB GDP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDP3 WB GDP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDP4 WB GDP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDP5 WB GDP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDP6 WB GDP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP1 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP2 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP3 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP4 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP5 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP6 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP7 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP8 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP9 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP10 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP11 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP12 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP13 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP14 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP15 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP16 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP17 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP18 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP19 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP20 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP21 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP22 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP23 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEP24 VDD GEP VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP1 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP2 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP3 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP4 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP5 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP6 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP7 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP8 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP9 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP10 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFP11 WB GFP WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN1 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN2 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN3 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN4 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN5 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN6 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN7 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN8 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN9 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN10 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN11 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN12 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN13 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN14 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN15 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN16 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN17 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN18 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN19 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN20 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN21 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN22 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN23 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN24 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN25 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN26 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN27 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN28 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN29 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN30 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN31 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN32 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN33 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN34 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN35 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN36 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN37 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN38 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN39 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN40 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN41 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN42 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN43 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN44 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN45 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN46 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN47 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN48 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN49 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN50 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN51 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN52 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN53 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN54 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN55 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN56 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN57 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN58 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN59 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN60 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN61 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN62 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN63 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN64 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN65 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN66 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN67 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN68 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN69 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN70 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN71 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN72 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN73 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN74 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN75 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN76 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN77 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN78 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN79 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVAN80 VDD GAN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN1 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN2 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN3 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN4 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN5 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN6 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN7 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN8 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN9 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN10 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN11 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN12 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN13 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN14 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN15 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN16 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN17 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN18 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN19 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN20 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN21 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN22 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN23 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN24 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN25 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN26 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN27 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN28 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN29 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN30 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN31 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN32 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN33 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN34 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN35 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVBN36 WB GBN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN1 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN2 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN3 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN4 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN5 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN6 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN7 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN8 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN9 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN10 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN11 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVCN12 VDD GCN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVDN1 WB GDN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDN2 WB GDN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDN3 WB GDN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDN4 WB GDN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDN5 WB GDN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVDN6 WB GDN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN1 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN2 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN3 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN4 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN5 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN6 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN7 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN8 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN9 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN10 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN11 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN12 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN13 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN14 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN15 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN16 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN17 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN18 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN19 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN20 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN21 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN22 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN23 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVEN24 VDD GEN VDD VDD sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN1 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN2 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN3 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN4 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN5 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN6 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN7 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN8 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN9 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN10 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMVFN11 WB GFN WB WB sg13_lv_pmos w=2u l=0.15u ng=1
XMTN6 V6 CAP[6] VCTRL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTP6 V6 X6 VCTRL VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMK6 V6 CAP[6] VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN6 X6 CAP[6] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP6 X6 CAP[6] VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTN7 V7 CAP[7] VCTRL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTP7 V7 X7 VCTRL VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMK7 V7 CAP[7] VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN7 X7 CAP[7] VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7 X7 CAP[7] VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRGAP GAP VCTRL VSS rppd w=0.5u l=12u
XRGBP GBP VCTRL VSS rppd w=0.5u l=24u
XRGCP GCP V6 VSS rppd w=0.5u l=72u
XRGDP GDP V6 VSS rppd w=0.5u l=96u
XRGEP GEP V7 VSS rppd w=0.5u l=36u
XRGFP GFP V7 VSS rppd w=0.5u l=72u
XRGAN GAN VCTRL VSS rppd w=0.5u l=12u
XRGBN GBN VCTRL VSS rppd w=0.5u l=24u
XRGCN GCN V6 VSS rppd w=0.5u l=72u
XRGDN GDN V6 VSS rppd w=0.5u l=96u
XRGEN GEN V7 VSS rppd w=0.5u l=36u
XRGFN GFN V7 VSS rppd w=0.5u l=72u
XRTWB VDD WB VSS rppd w=0.5u l=60u
XRBWB WB VSS VSS rppd w=0.5u l=72u
.ends varactor
