* sccore, extracted
.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
X1 INN csb cap_cmim l=8.1u w=8.1u
X2 csb INN cap_cmim l=8.1u w=8.1u
X3 INN csb cap_cmim l=8.1u w=8.1u
X4 INN csb cap_cmim l=8.1u w=8.1u
X5 INN cfa cap_cmim l=8.1u w=8.1u
X6 INN cfb cap_cmim l=8.1u w=8.1u
X7 kas kao cap_cmim l=8.1u
+ w=8.1u
X8 kas kao cap_cmim l=8.1u w=8.1u
X9 kas kao cap_cmim l=8.1u w=8.1u
X10 kbs kbo cap_cmim l=8.1u w=8.1u
X11 kbs kbo cap_cmim l=8.1u w=8.1u
X12 kbo kbs cap_cmim l=8.1u w=8.1u
X13 VSS VSS cap_cmim l=8.1u w=8.1u
X14 INN xamp_tail xamp_foldo xamp_tail sg13_hv_pmos w=8u l=1.5u
Cw0 INN csb 2e-15
Cw1 COL INN 1f
Cw2 cfa INN 3e-15
Cw3 INN VOUT 0.5f
Cw4 AOUT INN 0.25f
Cw5 cfb INN 4e-15
Cw6 kas kao 6e-15
Cw7 kbo kbs 7e-15
Cw8 INN VSS 30e-15
Cw9 kao kbs 5f
.ends sccore
.subckt pixel PD COL RSTB SEL VDD VSS
X1 PD VSS cap_cmim l=20u w=20u
.ends pixel
