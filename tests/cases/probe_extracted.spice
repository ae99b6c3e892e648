* a core in the shape of the extracted netlist, for the charge probe's tests
.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
X8 kbo AZ vkn VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.45u pre_layout=0
X11 INN AZ VOUT VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X21 INN xsw_kenb INN VSS sg13_hv_nmos ad=0.17p pd=1.68u as=11.269p ps=86.26u w=0.5u l=0.45u pre_layout=0
X108 INN xsw_azb INN VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.45u pre_layout=0
X182 kas ken INN VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
C0 INN VSS 3.1f
.ends
