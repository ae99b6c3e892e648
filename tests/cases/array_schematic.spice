.subckt caparray INN CSB CFA CFB KAS KAO KBS KBO VSS
xcs1 INN CSB cap_cmim w=8.1u l=8.1u
xcs2 INN CSB cap_cmim w=8.1u l=8.1u
xcf1 INN CFA cap_cmim w=8.1u l=8.1u   ; always
xcfb1 INN CFB cap_cmim w=8.1u l=8.1u
xcfb2 INN CFB cap_cmim w=8.1u l=8.1u
xck1 KAS KAO cap_cmim w=8.1u l=8.1u
xckb1 KBS KBO cap_cmim w=8.1u l=8.1u
.ends caparray
.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
xcap INN CSB CFA CFB KAS KAO KBS KBO VSS caparray
.ends sccore
