.subckt colbias COL IBN PWDN VDD VSS

* both gates of each stack sit on ibn, so no branch is drawn from vdd
xbottom tail IBN VSS VSS sg13_hv_nmos w=1u l=8u   ; weak and long, held in triode by the cascode above it
xcascode IBN IBN tail VSS sg13_hv_nmos w=8u l=2u   ; 32 times the bottom's w/l, which puts the tail near 0.3 V

* sink, five reference units
xsinkbottom drain IBN VSS VSS sg13_hv_nmos w=5u l=8u ng=5   ; 1u fingers match xbottom, 5 uA from 1 uA
xsinkcascode COL IBN drain VSS sg13_hv_nmos w=40u l=2u ng=5   ; 8u fingers match xcascode, wide for a low saturation voltage, holds 1 % down to 0.39 V at ff_hot

* filter on the gate line: on the reference's 220 kohm it puts a pole near 330 kHz at tt, so
* the reference's white noise reaches the sink only in the lowest part of the band that the
* double sampling passes; the sink starts within 5 us of its bias
xcibn IBN VSS cap_cmim w=36.5u l=36.5u   ; 2 pF

* the channel's own 4 pF on the column, drawn here with the sink at the column's foot: it
* narrows the band of the follower's and the sink's white noise, and a 1 V step still
* settles to 0.01 % in 1.7 us
xccol1 COL VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
xccol2 COL VSS cap_cmim w=36.5u l=36.5u   ; 2 pF

* power-down: IBN carries no current then, so the gate line is held low and both stacks are off
xhold IBN PWDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends colbias
