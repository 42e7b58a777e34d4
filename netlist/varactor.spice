* varactor, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt varactor TANKP TANKN VCTRL CAP[7] CAP[6] VDD VSS
XCCAP TANKP GAP cap_cmim w=14u l=14u
XCCBP TANKP GBP cap_cmim w=14u l=14u
XCCCP TANKP GCP cap_cmim w=10u l=10u
XCCDP TANKP GDP cap_cmim w=10u l=10u
XCCEP TANKP GEP cap_cmim w=16u l=16u
XCCFP TANKP GFP cap_cmim w=16u l=16u
XCCAN TANKN GAN cap_cmim w=14u l=14u
XCCBN TANKN GBN cap_cmim w=14u l=14u
XCCCN TANKN GCN cap_cmim w=10u l=10u
XCCDN TANKN GDN cap_cmim w=10u l=10u
XCCEN TANKN GEN cap_cmim w=16u l=16u
XCCFN TANKN GFN cap_cmim w=16u l=16u
XCDWB WB VSS cap_cmim w=20u l=20u
XMVAP VDD GAP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMVBP WB GBP WB WB sg13_lv_pmos w=10u l=1u ng=1
XMVCP VDD GCP VDD VDD sg13_lv_pmos w=6u l=1u ng=1
XMVDP WB GDP WB WB sg13_lv_pmos w=6u l=1u ng=1
XMVEP VDD GEP VDD VDD sg13_lv_pmos w=12u l=1u ng=1
XMVFP WB GFP WB WB sg13_lv_pmos w=12u l=1u ng=1
XMVAN VDD GAN VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMVBN WB GBN WB WB sg13_lv_pmos w=10u l=1u ng=1
XMVCN VDD GCN VDD VDD sg13_lv_pmos w=6u l=1u ng=1
XMVDN WB GDN WB WB sg13_lv_pmos w=6u l=1u ng=1
XMVEN VDD GEN VDD VDD sg13_lv_pmos w=12u l=1u ng=1
XMVFN WB GFN WB WB sg13_lv_pmos w=12u l=1u ng=1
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
XRGAP GAP VCTRL VSS rppd w=0.5u l=36u
XRGBP GBP VCTRL VSS rppd w=0.5u l=36u
XRGCP GCP V6 VSS rppd w=0.5u l=36u
XRGDP GDP V6 VSS rppd w=0.5u l=36u
XRGEP GEP V7 VSS rppd w=0.5u l=36u
XRGFP GFP V7 VSS rppd w=0.5u l=36u
XRGAN GAN VCTRL VSS rppd w=0.5u l=36u
XRGBN GBN VCTRL VSS rppd w=0.5u l=36u
XRGCN GCN V6 VSS rppd w=0.5u l=36u
XRGDN GDN V6 VSS rppd w=0.5u l=36u
XRGEN GEN V7 VSS rppd w=0.5u l=36u
XRGFN GFN V7 VSS rppd w=0.5u l=36u
XRTWB VDD WB VSS rppd w=0.5u l=12u
XRBWB WB VSS VSS rppd w=0.5u l=60u
.ends varactor
