* the column line runs through the pixel array outside the drawn core, so its load stays
* an estimate; the core's own wiring comes from its extracted layout
.subckt atalum_core COL INN VOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS
xcore COL INN VOUT VOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS sccore
xwcol COL VSS cparasitic c=1p   ; column line through the array
.ends atalum_core

.subckt atalum PD COL VOUT KFLAG RSTB SEL SH AZ TR STB KN RNG PWDN IBN IBA IBC VCM VREF VKNL VKNH VDD VSS
xpix PD COL RSTB SEL VDD VSS pixel
xbias COL IBN PWDN VDD VSS colbias
xcore COL INN VOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS atalum_core
.ends atalum
