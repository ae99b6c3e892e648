* the column line runs through the pixel array outside the drawn core, so its load stays
* an estimate; the core's own wiring comes from its extracted layout
.subckt atalum_core COL INN VOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS
xcore COL INN VOUT VOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS sccore
xwcol COL VSS cparasitic c=1p   ; column line through the array
* the channel's own 4 pF on the column, at its foot beside the sink (not drawn yet; the
* datasheet's area estimate counts it): it narrows the band of the follower's and the sink's
* white noise, and a 1 V step still settles to 0.01 % in 1.7 us
xccol1 COL VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
xccol2 COL VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
.ends atalum_core

.subckt atalum PD COL VOUT KFLAG RSTB SEL SH AZ TR STB KN RNG PWDN IBN IBA IBC VCM VREF VKNL VKNH VDD VSS
xpix PD COL RSTB SEL VDD VSS pixel
xbias COL IBN PWDN VDD VSS colbias
xcore COL INN VOUT KFLAG SH AZ TR STB KN RNG PWDN VCM VREF VKNL VKNH IBA IBC VDD VSS atalum_core
.ends atalum
