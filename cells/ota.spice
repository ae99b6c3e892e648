* folded cascode amplifier, pmos input pair
.subckt ota INP INN OUT PWDN IBA VDD VSS

* bias
xnba IBA IBA VSS VSS sg13_hv_nmos w=6.4u l=8u ng=2   ; two 3.2u units at 1 uA, density shared with every nmos sink
xnbp vcp IBA VSS VSS sg13_hv_nmos w=1.6u l=8u      ; half a unit, 0.25 uA into the cascode diode
xpcp vcp vcp VDD VDD sg13_hv_pmos w=1u l=16u       ; narrow and long so vcp sits about 1.2 V below VDD
xpcn vcn vcp VDD VDD sg13_hv_pmos w=1u l=16u       ; copy of the diode, 0.25 uA
xncn vcn vcn VSS VSS sg13_hv_nmos w=0.5u l=20u     ; weak diode puts vcn one vgs above the sink drains

* tail and input pair
xptl tail vcp VDD VDD sg13_hv_pmos w=23u l=8u ng=4   ; about 10.5 uA for 4 V/us into 2.3 pF, strong inversion for a stiff tail
xpin foldm INP tail tail sg13_hv_pmos w=64u l=1.5u ng=8   ; wide for gm and low flicker noise, well tied to the tail to remove the body effect
xpip foldo INN tail tail sg13_hv_pmos w=64u l=1.5u ng=8

* folding sinks
xnsm foldm IBA VSS VSS sg13_hv_nmos w=66u l=8u ng=8   ; 20.6 units, 10.65 uA, just above the tail so a slewing pair cannot cut off a cascode, long for low flicker noise
xnso foldo IBA VSS VSS sg13_hv_nmos w=66u l=8u ng=8

* nmos cascodes
xncm mg vcn foldm VSS sg13_hv_nmos w=20u l=2u ng=4   ; long for output resistance, wide for a low vdsat at the 0.6 V output
xnco OUT vcn foldo VSS sg13_hv_nmos w=20u l=2u ng=4

* pmos cascode mirror
xptm xm mg VDD VDD sg13_hv_pmos w=40u l=4u ng=8   ; long for low flicker noise, which lowers the mirror pole and leaves about 70 degrees of margin
xpto xo mg VDD VDD sg13_hv_pmos w=40u l=4u ng=8
xpcm mg vcp xm VDD sg13_hv_pmos w=20u l=1u ng=4   ; wide for a low vsg, which leaves about 0.3 V across the mirror devices
xpco OUT vcp xo VDD sg13_hv_pmos w=20u l=1u ng=4

* power-down
* The bias inputs carry no current in power-down, so each mirror gate is held at its off
* rail by a small device of its own. Lengths of 1 um clear the gate contacts from the strips.
xpwn pwdnb PWDN VSS VSS sg13_hv_nmos w=0.5u l=1u   ; drives only the two pull-up gates
xpwp pwdnb PWDN VDD VDD sg13_hv_pmos w=1u l=1u     ; twice the nmos
xhiba IBA PWDN VSS VSS sg13_hv_nmos w=0.5u l=1u    ; bias diode, its copy and the folding sinks off
xhvcn vcn PWDN VSS VSS sg13_hv_nmos w=0.5u l=1u    ; nmos cascodes off, vcn has no other path once xpcn is off
xhvcp vcp pwdnb VDD VDD sg13_hv_pmos w=0.5u l=1u   ; tail, cascode diode copy and pmos cascodes off
xhmg mg pwdnb VDD VDD sg13_hv_pmos w=0.5u l=1u     ; mirror off, so OUT is left undriven

.ends ota
