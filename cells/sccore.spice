.include caparray.spice
.include switches.spice
.include ota.spice
.include comparator.spice

.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS
xcap INN CSB CFA CFB KAS KAO KBS KBO VSS caparray
xsw COL CSB INN VOUT CFA CFB KAS KAO KBS KBO VREF VKNL VKNH VKN SH AZ TR KEN RNG VDD VSS switches
xamp VCM INN AOUT PWDN IBA VDD VSS ota
xcmp VOUT VKN STB KN AZ KEN KFLAG PWDN IBC VDD VSS comparator
.ends sccore
