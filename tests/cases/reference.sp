reference run: the core's transfer rows on its schematic, frozen
* This deck is a fixed copy of the transfer bench at tt in range L with sccore on its
* schematic, both as they stood at commit 79d4677. It must never follow the design:
* .ci/run times it to give the speed of the machine that ran CI.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-5 rshunt=1e12
.temp 27
.param vdd=3.3
.param vddl=1.2
.param range_h=0

.subckt caparray INN CSB CFA CFB KAS KAO KBS KBO VSS
xcs1 INN CSB cap_cmim w=8.1u l=8.1u
xcs2 INN CSB cap_cmim w=8.1u l=8.1u
xcs3 INN CSB cap_cmim w=8.1u l=8.1u
xcs4 INN CSB cap_cmim w=8.1u l=8.1u
xcs5 INN CSB cap_cmim w=8.1u l=8.1u
xcs6 INN CSB cap_cmim w=8.1u l=8.1u
xcs7 INN CSB cap_cmim w=8.1u l=8.1u
xcs8 INN CSB cap_cmim w=8.1u l=8.1u
xcfa1 INN CFA cap_cmim w=8.1u l=8.1u
xcfa2 INN CFA cap_cmim w=8.1u l=8.1u
xcfb1 INN CFB cap_cmim w=8.1u l=8.1u
xcfb2 INN CFB cap_cmim w=8.1u l=8.1u
xcka1 KAS KAO cap_cmim w=8.1u l=8.1u
xcka2 KAS KAO cap_cmim w=8.1u l=8.1u
xcka3 KAS KAO cap_cmim w=8.1u l=8.1u
xcka4 KAS KAO cap_cmim w=8.1u l=8.1u
xcka5 KAS KAO cap_cmim w=8.1u l=8.1u
xcka6 KAS KAO cap_cmim w=8.1u l=8.1u
xckb1 KBS KBO cap_cmim w=8.1u l=8.1u
xckb2 KBS KBO cap_cmim w=8.1u l=8.1u
xckb3 KBS KBO cap_cmim w=8.1u l=8.1u
xckb4 KBS KBO cap_cmim w=8.1u l=8.1u
xckb5 KBS KBO cap_cmim w=8.1u l=8.1u
xckb6 KBS KBO cap_cmim w=8.1u l=8.1u
xdum1 VSS VSS cap_cmim w=8.1u l=8.1u
xdum2 VSS VSS cap_cmim w=8.1u l=8.1u
xdum3 VSS VSS cap_cmim w=8.1u l=8.1u
xdum4 VSS VSS cap_cmim w=8.1u l=8.1u
xdum5 VSS VSS cap_cmim w=8.1u l=8.1u
xdum6 VSS VSS cap_cmim w=8.1u l=8.1u
xdum7 VSS VSS cap_cmim w=8.1u l=8.1u
xdum8 VSS VSS cap_cmim w=8.1u l=8.1u
xdum9 VSS VSS cap_cmim w=8.1u l=8.1u
xdum10 VSS VSS cap_cmim w=8.1u l=8.1u
xdum11 VSS VSS cap_cmim w=8.1u l=8.1u
xdum12 VSS VSS cap_cmim w=8.1u l=8.1u
xdum13 VSS VSS cap_cmim w=8.1u l=8.1u
xdum14 VSS VSS cap_cmim w=8.1u l=8.1u
xdum15 VSS VSS cap_cmim w=8.1u l=8.1u
xdum16 VSS VSS cap_cmim w=8.1u l=8.1u
xdum17 VSS VSS cap_cmim w=8.1u l=8.1u
xdum18 VSS VSS cap_cmim w=8.1u l=8.1u
xdum19 VSS VSS cap_cmim w=8.1u l=8.1u
xdum20 VSS VSS cap_cmim w=8.1u l=8.1u
xdum21 VSS VSS cap_cmim w=8.1u l=8.1u
xdum22 VSS VSS cap_cmim w=8.1u l=8.1u
xdum23 VSS VSS cap_cmim w=8.1u l=8.1u
xdum24 VSS VSS cap_cmim w=8.1u l=8.1u
.ends caparray

.subckt switches COL CSB INN OUT CFA CFB KAS KAO KBS KBO VREF VKNL VKNH VKN SH AZ TR KEN RNG VDD VSS
xshn shb SH VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xshp shb SH VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xazn azb AZ VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xazp azb AZ VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrn trb TR VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xtrp trb TR VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkenn kenb KEN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xkenp kenb KEN VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xrngn rngb RNG VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xrngp rngb RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrhn1 trhb TR trhx VSS sg13_hv_nmos w=1.2u l=0.45u
xtrhn2 trhx RNG VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xtrhp1 trhb TR VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrhp2 trhb RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtrhin trh trhb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xtrhip trh trhb VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkhn1 kenhb KEN kenhx VSS sg13_hv_nmos w=1.2u l=0.45u
xkhn2 kenhx RNG VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xkhp1 kenhb KEN VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkhp2 kenhb RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xkhin kenh kenhb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xkhip kenh kenhb VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xcrn1 cfbref azb crx VSS sg13_hv_nmos w=1.2u l=0.45u
xcrn2 crx RNG VSS VSS sg13_hv_nmos w=1.2u l=0.45u
xcrp1 cfbref azb VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xcrp2 cfbref RNG VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xcrin cfbrefb cfbref VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcrip cfbrefb cfbref VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xshsn COL SH CSB VSS sg13_hv_nmos w=0.6u l=0.45u
xshsp COL shb CSB VDD sg13_hv_pmos w=1.2u l=0.4u
xshdn CSB shb CSB VSS sg13_hv_nmos w=0.3u l=0.45u
xshdp CSB SH CSB VDD sg13_hv_pmos w=0.6u l=0.4u
xazsn INN AZ OUT VSS sg13_hv_nmos w=1u l=0.45u
xazdn INN azb INN VSS sg13_hv_nmos w=0.5u l=0.45u
xfarn CFA AZ VREF VSS sg13_hv_nmos w=0.6u l=0.45u
xfarp CFA azb VREF VDD sg13_hv_pmos w=1.2u l=0.4u
xfaon CFA TR OUT VSS sg13_hv_nmos w=1u l=0.45u
xfaop CFA trb OUT VDD sg13_hv_pmos w=2u l=0.4u
xfbrn CFB cfbref VREF VSS sg13_hv_nmos w=0.6u l=0.45u
xfbrp CFB cfbrefb VREF VDD sg13_hv_pmos w=1.2u l=0.4u
xfbon CFB trh OUT VSS sg13_hv_nmos w=1u l=0.45u
xfbop CFB trhb OUT VDD sg13_hv_pmos w=2u l=0.4u
xkaon KAS AZ OUT VSS sg13_hv_nmos w=0.6u l=0.45u
xkarn KAO AZ VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xkarp KAO azb VKN VDD sg13_hv_pmos w=1.2u l=0.4u
xkbon KBS AZ OUT VSS sg13_hv_nmos w=0.6u l=0.45u
xkbrn KBO AZ VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xkbrp KBO azb VKN VDD sg13_hv_pmos w=1.2u l=0.4u
xkasn KAS KEN INN VSS sg13_hv_nmos w=1u l=0.45u
xkasd INN kenb INN VSS sg13_hv_nmos w=0.5u l=0.45u
xkaan KAO KEN OUT VSS sg13_hv_nmos w=1u l=0.45u
xkaap KAO kenb OUT VDD sg13_hv_pmos w=2u l=0.4u
xkbsn KBS kenh INN VSS sg13_hv_nmos w=1u l=0.45u
xkbsd INN kenhb INN VSS sg13_hv_nmos w=0.5u l=0.45u
xkban KBO kenh OUT VSS sg13_hv_nmos w=1u l=0.45u
xkbap KBO kenhb OUT VDD sg13_hv_pmos w=2u l=0.4u
xvln VKNL rngb VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xvlp VKNL RNG VKN VDD sg13_hv_pmos w=1.2u l=0.4u
xvhn VKNH RNG VKN VSS sg13_hv_nmos w=0.6u l=0.45u
xvhp VKNH rngb VKN VDD sg13_hv_pmos w=1.2u l=0.4u
.ends switches

.subckt ota INP INN OUT IBA VDD VSS
xnba IBA IBA VSS VSS sg13_hv_nmos w=6.4u l=8u ng=2
xnbp vcp IBA VSS VSS sg13_hv_nmos w=1.6u l=8u
xpcp vcp vcp VDD VDD sg13_hv_pmos w=1u l=16u
xpcn vcn vcp VDD VDD sg13_hv_pmos w=1u l=16u
xncn vcn vcn VSS VSS sg13_hv_nmos w=0.5u l=20u
xptl tail vcp VDD VDD sg13_hv_pmos w=23u l=8u ng=4
xpin foldm INP tail tail sg13_hv_pmos w=64u l=1.5u ng=8
xpip foldo INN tail tail sg13_hv_pmos w=64u l=1.5u ng=8
xnsm foldm IBA VSS VSS sg13_hv_nmos w=66u l=8u ng=8
xnso foldo IBA VSS VSS sg13_hv_nmos w=66u l=8u ng=8
xncm mg vcn foldm VSS sg13_hv_nmos w=20u l=2u ng=4
xnco OUT vcn foldo VSS sg13_hv_nmos w=20u l=2u ng=4
xptm xm mg VDD VDD sg13_hv_pmos w=40u l=4u ng=8
xpto xo mg VDD VDD sg13_hv_pmos w=40u l=4u ng=8
xpcm mg vcp xm VDD sg13_hv_pmos w=20u l=1u ng=4
xpco OUT vcp xo VDD sg13_hv_pmos w=20u l=1u ng=4
.ends ota

.subckt comparator OUT VKN STB KN AZ KEN KFLAG IBC VDD VSS
XMNB IBC IBC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMNP pbias IBC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMPB pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMT tail pbias VDD VDD sg13_hv_pmos w=8u l=2u ng=2
XM1 mirror OUT tail tail sg13_hv_pmos w=32u l=2u ng=8
XM2 stage1 VKN tail tail sg13_hv_pmos w=32u l=2u ng=8
XM3 mirror mirror VSS VSS sg13_hv_nmos w=6u l=12u ng=1
XM4 stage1 mirror VSS VSS sg13_hv_nmos w=6u l=12u ng=1
XM6 stage2 stage1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XM7 stage2 pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XS1N above stage2 VSS VSS sg13_hv_nmos w=0.3u l=1u
XS1P above stage2 VDD VDD sg13_hv_pmos w=0.6u l=1u
XS2N below above VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XS2P below above VDD VDD sg13_hv_pmos w=1u l=0.4u
XSBN stbb STB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XSBP stbb STB VDD VDD sg13_hv_pmos w=1u l=0.4u
XIDP idata below VDD VDD sg13_hv_pmos w=2u l=0.4u
XIEP hold stbb idata VDD sg13_hv_pmos w=2u l=0.4u
XIEN hold STB isink VSS sg13_hv_nmos w=1u l=0.45u
XIDN isink below VSS VSS sg13_hv_nmos w=1u l=0.45u
XNRA flag hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNRB flag AZ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNRC nor AZ VDD VDD sg13_hv_pmos w=2u l=0.4u
XNRD flag hold nor VDD sg13_hv_pmos w=2u l=0.4u
XFDP fdata flag VDD VDD sg13_hv_pmos w=2u l=0.4u
XFEP hold STB fdata VDD sg13_hv_pmos w=2u l=0.4u
XFEN hold stbb fsink VSS sg13_hv_nmos w=1u l=0.45u
XFDN fsink flag VSS VSS sg13_hv_nmos w=1u l=0.45u
XF1N flagb flag VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XF1P flagb flag VDD VDD sg13_hv_pmos w=1u l=0.4u
XF2N KFLAG flagb VSS VSS sg13_hv_nmos w=1u l=0.45u
XF2P KFLAG flagb VDD VDD sg13_hv_pmos w=2u l=0.4u
XKAN kenb flag stack VSS sg13_hv_nmos w=1u l=0.45u
XKBN stack KN VSS VSS sg13_hv_nmos w=1u l=0.45u
XKAP kenb flag VDD VDD sg13_hv_pmos w=1u l=0.4u
XKBP kenb KN VDD VDD sg13_hv_pmos w=1u l=0.4u
XKON KEN kenb VSS VSS sg13_hv_nmos w=1u l=0.45u
XKOP KEN kenb VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends comparator

.subckt sccore COL INN VOUT AOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
xcap INN CSB CFA CFB KAS KAO KBS KBO VSS caparray
xsw COL CSB INN VOUT CFA CFB KAS KAO KBS KBO VREF VKNL VKNH VKN SH AZ TR KEN RNG VDD VSS switches
xamp VCM INN AOUT IBA VDD VSS ota
xcmp VOUT VKN STB KN AZ KEN KFLAG IBC VDD VSS comparator
.ends sccore

.subckt atalum_core COL INN VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS
xcore COL INN VOUT VOUT KFLAG SH AZ TR STB KN RNG VCM VREF VKNL VKNH IBA IBC VDD VSS sccore
xwcol COL VSS cparasitic c=1p
.ends atalum_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm_buf 0 1.0
rvcm vcm_buf vcm 100 noisy=0
cvcm vcm 0 1p
vvref vref_buf 0 2.35
rvref vref_buf vref 100 noisy=0
cvref vref 0 1p
vvknl vknl_buf 0 1.35
rvknl vknl_buf vknl 100 noisy=0
cvknl vknl 0 1p
vvknh vknh_buf 0 1.55
rvknh vknh_buf vknh 100 noisy=0
cvknh vknh 0 1p
iiba vdd iba 1u
iibc vdd ibc 1u
vsel sel_drv 0 {vdd}
vaz az_row 0 pulse(0 {vdd} 0.1u 5n 5n 3.895u 20u)
vsh sh_row 0 pulse(0 {vdd} 0.1u 5n 5n 11.895u 20u)
vazfirst az_drv az_row pwl(0 {vdd} 0.1u {vdd} 0.105u 0)
vshfirst sh_drv sh_row pwl(0 {vdd} 0.1u {vdd} 0.105u 0)
vtr tr_drv 0 pulse(0 {vdd} 4.1u 5n 5n 15.795u 20u)
vrstb rstb_drv 0 pulse({vdd} 0 4.2u 5n 5n 0.195u 20u)
vstb stb_drv 0 pulse(0 {vdd} 6.4u 5n 5n 0.395u 20u)
vkn kn_drv 0 pulse(0 {vdd} 7.0u 5n 5n 12.895u 20u)
rsel sel_drv sel 200 noisy=0
raz az_drv az 200 noisy=0
rsh sh_drv sh 200 noisy=0
rtr tr_drv tr 200 noisy=0
rrstb rstb_drv rstb 200 noisy=0
rstrobe stb_drv stb 200 noisy=0
rkn kn_drv kn 200 noisy=0
.param knee_swing={0.25 + 0.15 * range_h}
.param reset_level={vdd - 1.3}
.param swing0=0
.param swing1={knee_swing / 2}
.param swing2={knee_swing - 0.02}
.param swing3={knee_swing - 0.005}
.param swing4={knee_swing + 0.005}
.param swing5={knee_swing + 0.02}
.param swing6=0.6
.param swing7=1.0
vrng rng_drv 0 {range_h * vdd}
rrng rng_drv rng 200 noisy=0
vcol col_drv 0 pwl(0 {reset_level - swing0} 4.2u {reset_level - swing0} 4.22u {reset_level}  20u {reset_level} 20.02u {reset_level - swing1} 24.2u {reset_level - swing1} 24.22u {reset_level}  40u {reset_level} 40.02u {reset_level - swing2} 44.2u {reset_level - swing2} 44.22u {reset_level}  60u {reset_level} 60.02u {reset_level - swing3} 64.2u {reset_level - swing3} 64.22u {reset_level}  80u {reset_level} 80.02u {reset_level - swing4} 84.2u {reset_level - swing4} 84.22u {reset_level}  100u {reset_level} 100.02u {reset_level - swing5} 104.2u {reset_level - swing5} 104.22u {reset_level}  120u {reset_level} 120.02u {reset_level - swing6} 124.2u {reset_level - swing6} 124.22u {reset_level}  140u {reset_level} 140.02u {reset_level - swing7} 144.2u {reset_level - swing7} 144.22u {reset_level})
rcol col_drv col 20k noisy=0
xdut col inn vout kflag sh az tr stb kn rng vcm vref vknl vknh iba ibc vdd vss atalum_core
xload vout vss cap_cmim w=36.5u l=36.5u
cflag kflag vss 50f
.control
set num_threads=1
save v(vout)
tran 5n 159.85u 0 50n
meas tran reference_vout find v(vout) at=159.8u
.endc
.end
