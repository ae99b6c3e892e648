* a core in the shape of the schematic netlist, for the charge probe's tests
.subckt switches COL CSB INN OUT SH AZ VDD VSS
xazn azb AZ VSS VSS sg13_hv_nmos w=0.6u l=0.45u   ; drives the whole precharge set
xshsn COL SH CSB VSS sg13_hv_nmos w=0.6u l=0.45u
xazsn OUT AZ INN VSS sg13_hv_nmos w=1u l=0.45u
xazdn INN azb INN VSS sg13_hv_nmos w=0.5u l=0.45u   ; half-size dummy on the summing node
.ends switches
.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
xcs1 INN CSB cap_cmim w=8.1u l=8.1u
xsw COL CSB INN VOUT SH AZ VDD VSS switches
.ends sccore
.subckt atalum_core COL INN VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
xcore COL INN VOUT VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS sccore
xwcol COL VSS cparasitic c=1p
.ends atalum_core
