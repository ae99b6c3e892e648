.subckt pixel PD COL RSTB SEL VDD VSS
xreset PD RSTB VDD VDD sg13_hv_pmos w=0.3u l=0.4u   ; smallest device, resets 16 fF in a few ns and keeps the kick on pd near 40 mV
xfollower VDD PD follower VSS sg13_hv_nmos w=1u l=1u   ; long enough to leave the select device in triode at the reset level, 1 um2 of gate for flicker
xselect follower SEL COL VSS sg13_hv_nmos w=4u l=0.45u   ; about nine times the follower's w/l, so it drops about 10 mV at the reset level
.ends pixel
