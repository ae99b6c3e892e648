.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
X1 INN csb cap_cmim l=8.1u w=8.1u
X3 kas kao cap_cmim l=8.1u w=8.1u
.ends sccore
