.subckt comparator OUT VKN STB KN AZ KEN KFLAG PWDN IBC VDD VSS

* bias
XMNB IBC IBC VSS VSS sg13_hv_nmos w=2u l=4u ng=1     ; bias diode, 1 uA at a modest overdrive
XMNP pbias IBC VSS VSS sg13_hv_nmos w=2u l=4u ng=1   ; copy of the diode, 1 uA to the pmos side
XMPB pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1 ; pmos reference, low overdrive for tail headroom

* first stage
* The pair sits in its own n-well tied to the tail, to remove the body effect at VKN = 1.55 V
* and to bootstrap the gate-to-body capacitance that OUT would otherwise see.
XMT tail pbias VDD VDD sg13_hv_pmos w=8u l=2u ng=2      ; 2 uA tail, twice the reference
XM1 mirror OUT tail tail sg13_hv_pmos w=32u l=2u ng=8   ; 64 um2 for about 1.1 mV offset sigma at the output, weak inversion keeps the gate capacitance low
XM2 stage1 VKN tail tail sg13_hv_pmos w=32u l=2u ng=8   ; matched to XM1
XM3 mirror mirror VSS VSS sg13_hv_nmos w=6u l=12u ng=1  ; 72 um2 so its offset adds little, low vgs keeps XM1 saturated at OUT = 0.4 V
XM4 stage1 mirror VSS VSS sg13_hv_nmos w=6u l=12u ng=1  ; matched to XM3

* second stage
XM6 stage2 stage1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1   ; same w/l and current as XM4 so the balanced stage1 level sets mid output
XM7 stage2 pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1    ; 1 uA, equal to the reference

* slicer
XS1N above stage2 VSS VSS sg13_hv_nmos w=0.3u l=1u   ; long channel limits crowbar current while stage2 crosses
XS1P above stage2 VDD VDD sg13_hv_pmos w=0.6u l=1u   ; twice the nmos for a mid-supply threshold
XS2N below above VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum length logic
XS2P below above VDD VDD sg13_hv_pmos w=1u l=0.4u    ; twice the nmos

* strobe phase
XSBN stbb STB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum length logic
XSBP stbb STB VDD VDD sg13_hv_pmos w=1u l=0.4u    ; twice the nmos

* decision latch
XIDP idata below VDD VDD sg13_hv_pmos w=2u l=0.4u       ; series pair, twice the single pmos width
XIEP hold stbb idata VDD sg13_hv_pmos w=2u l=0.4u       ; enable on the output side
XIEN hold STB isink VSS sg13_hv_nmos w=1u l=0.45u       ; enable on the output side, twice the single nmos width
XIDN isink below VSS VSS sg13_hv_nmos w=1u l=0.45u      ; as XIEN
XNRA flag hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; nor of hold, AZ and PWDN, clears the latch during AZ and in power-down
XNRB flag AZ VSS VSS sg13_hv_nmos w=0.5u l=0.45u        ; as XNRA
XNRE flag PWDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; as XNRA
XNRF norpd PWDN VDD VDD sg13_hv_pmos w=3u l=0.4u        ; three in series at three times the single pmos width, so the flag rises as fast as it did through two
XNRC nor AZ norpd VDD sg13_hv_pmos w=3u l=0.4u          ; as XNRF
XNRD flag hold nor VDD sg13_hv_pmos w=3u l=0.4u         ; as XNRF, on the output side so the inner nodes stay at VDD
XFDP fdata flag VDD VDD sg13_hv_pmos w=2u l=0.4u        ; feedback clocked inverter, sized as the input one
XFEP hold STB fdata VDD sg13_hv_pmos w=2u l=0.4u        ; enable while STB is low
XFEN hold stbb fsink VSS sg13_hv_nmos w=1u l=0.45u      ; enable while STB is low
XFDN fsink flag VSS VSS sg13_hv_nmos w=1u l=0.45u       ; as XFEN

* flag output
XF1N flagb flag VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; minimum length logic
XF1P flagb flag VDD VDD sg13_hv_pmos w=1u l=0.4u    ; twice the nmos
XF2N KFLAG flagb VSS VSS sg13_hv_nmos w=1u l=0.45u  ; drives 50 fF in a few ns
XF2P KFLAG flagb VDD VDD sg13_hv_pmos w=2u l=0.4u   ; twice the nmos

* knee gate
XKAN kenb flag stack VSS sg13_hv_nmos w=1u l=0.45u ; series nmos of the nand, twice the single width
XKBN stack KN VSS VSS sg13_hv_nmos w=1u l=0.45u    ; as XKAN
XKAP kenb flag VDD VDD sg13_hv_pmos w=1u l=0.4u    ; parallel pmos
XKBP kenb KN VDD VDD sg13_hv_pmos w=1u l=0.4u      ; as XKAP
XKON KEN kenb VSS VSS sg13_hv_nmos w=1u l=0.45u    ; drives about 60 fF of switch gates
XKOP KEN kenb VDD VDD sg13_hv_pmos w=2u l=0.4u     ; twice the nmos

* power-down
* IBC carries no current in power-down, so the mirror gates are held at their off rails.
XPWN pwdnb PWDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u  ; minimum length logic
XPWP pwdnb PWDN VDD VDD sg13_hv_pmos w=1u l=0.4u     ; twice the nmos
XHIBC IBC PWDN VSS VSS sg13_hv_nmos w=0.3u l=0.45u   ; bias diode and its copy off
XHPB pbias pwdnb VDD VDD sg13_hv_pmos w=0.3u l=0.4u  ; tail and XM7 off
XHMR mirror PWDN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; XM3 and XM4 off, mirror floats once the tail is off
XHS1 stage1 PWDN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; stage1 floats with XM2 and XM4 off, and holds XM6 off
XHS2 stage2 PWDN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; with XM6 and XM7 off the slicer would sit mid-rail and draw tens of uA

.ends comparator
