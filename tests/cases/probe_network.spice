* a passive network for the charge probe: a 10 kohm resistor stands for the closed switch,
* and 1.2 pF for the summing node. The charge on the capacitor has the variance kT C.
.subckt sg13_hv_nmos d g s b w=1u l=1u
rchannel d s 10k
.ends sg13_hv_nmos
.subckt sccore INN OUT AZ VSS
X11 INN AZ OUT VSS sg13_hv_nmos w=1u l=0.45u
cnode INN VSS 1.2p
.ends sccore
