* cross-coupled level shifter, VDDL input to VDD outputs
.subckt lshift IN OUT OUTB VDDL VDD VSS

* input complement on VDDL
xinvn inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u   ; drives only the gate of xdown
xinvp inb IN VDDL VDDL sg13_hv_pmos w=2u l=0.4u   ; twice the nmos, still conducts at 1.08 V and -20 C

* pull-downs, gates at VDDL level
xdownb qb IN VSS VSS sg13_hv_nmos w=4u l=0.45u   ; 120 uA against the 20 uA of a fully-on xupb at ss, 3.6 V, -20 C and VDDL 1.08 V
xdown q inb VSS VSS sg13_hv_nmos w=4u l=0.45u   ; as xdownb

* cross-coupled pull-ups
xupb qb q VDD VDD sg13_hv_pmos w=0.3u l=2u   ; narrow and long, so the shifter still flips with VDDL down to 0.8 V at that corner
xup q qb VDD VDD sg13_hv_pmos w=0.3u l=2u   ; as xupb

* output buffers on VDD
xoutn OUT qb VSS VSS sg13_hv_nmos w=1u l=0.45u   ; drives about 50 fF of switch gates in a few ns
xoutp OUT qb VDD VDD sg13_hv_pmos w=2u l=0.4u   ; twice the nmos
xoutbn OUTB q VSS VSS sg13_hv_nmos w=1u l=0.45u   ; as xoutn
xoutbp OUTB q VDD VDD sg13_hv_pmos w=2u l=0.4u   ; as xoutp
.ends lshift
