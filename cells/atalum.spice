* estimated wire loads stay here until sccore is drawn
.subckt atalum_core COL INN VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
xcore COL INN VOUT VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS sccore
xwcol COL VSS cparasitic c=1p   ; column line through the array
xwinn INN VSS cparasitic c=20f  ; summing node inside the core
xwout VOUT VSS cparasitic c=50f ; output to the core's edge
.ends atalum_core

.subckt atalum PD COL VOUT KFLAG RSTB SEL SH AZ TR STB KN RNG IBN IBA IBC VCM VREF VKNL VKNH VDD VSS
xpix PD COL RSTB SEL VDD VSS pixel
xbias COL IBN VDD VSS colbias
xcore COL INN VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS atalum_core
.ends atalum
