* varactor, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt varactor TANKP TANKN VCTRL CAP[7] CAP[6] VDD VSS
XCCAP TANKP GAP cap_cmim w=28.3u l=28.3u
XCCBP TANKP GBP cap_cmim w=19.1u l=19.1u
XCCCP TANKP GCP cap_cmim w=11.4u l=11.4u
XCCDP TANKP GDP cap_cmim w=7.6u l=7.6u
XCCEP TANKP GEP cap_cmim w=16.2u l=16.2u
XCCFP TANKP GFP cap_cmim w=10.6u l=10.6u
XCCAN TANKN GAN cap_cmim w=28.3u l=28.3u
XCCBN TANKN GBN cap_cmim w=19.1u l=19.1u
XCCCN TANKN GCN cap_cmim w=11.4u l=11.4u
XCCDN TANKN GDN cap_cmim w=7.6u l=7.6u
XCCEN TANKN GEN cap_cmim w=16.2u l=16.2u
XCCFN TANKN GFN cap_cmim w=10.6u l=10.6u
XCDWB WB VSS cap_cmim w=25u l=25u
XMVAP VDD GAP VDD VDD sg13_lv_pmos w=24u l=1u ng=2
XMVBP WB GBP WB WB sg13_lv_pmos w=11u l=1u ng=1
XMVCP VDD GCP VDD VDD sg13_lv_pmos w=3.6u l=1u ng=1
XMVDP WB GDP WB WB sg13_lv_pmos w=1.75u l=1u ng=1
XMVEP VDD GEP VDD VDD sg13_lv_pmos w=7.3u l=1u ng=1
XMVFP WB GFP WB WB sg13_lv_pmos w=3.4u l=1u ng=1
XMVAN VDD GAN VDD VDD sg13_lv_pmos w=24u l=1u ng=2
XMVBN WB GBN WB WB sg13_lv_pmos w=11u l=1u ng=1
XMVCN VDD GCN VDD VDD sg13_lv_pmos w=3.6u l=1u ng=1
XMVDN WB GDN WB WB sg13_lv_pmos w=1.75u l=1u ng=1
XMVEN VDD GEN VDD VDD sg13_lv_pmos w=7.3u l=1u ng=1
XMVFN WB GFN WB WB sg13_lv_pmos w=3.4u l=1u ng=1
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
