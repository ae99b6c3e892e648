* product phases on a 20 us row, each through the 200 ohm of a level shifter's output
vsel sel_drv 0 {vdd}
vaz az_row 0 pulse(0 {vdd} 0.1u 5n 5n 3.895u 20u)
vsh sh_row 0 pulse(0 {vdd} 0.1u 5n 5n 11.895u 20u)

* AZ and SH are already closed when the first row starts, so that the operating point
* has no floating plate to solve for
vazfirst az_drv az_row pwl(0 {vdd} 0.1u {vdd} 0.105u 0)
vshfirst sh_drv sh_row pwl(0 {vdd} 0.1u {vdd} 0.105u 0)
vtr tr_drv 0 pulse(0 {vdd} 4.1u 5n 5n 15.795u 20u)
vrstb rstb_drv 0 pulse({vdd} 0 4.2u 5n 5n 1.195u 20u)
vstb stb_row 0 pulse(0 {vdd} 6.4u 5n 5n 0.395u 20u)
vkn kn_row 0 pulse(0 {vdd} 7.0u 5n 5n 12.895u 20u)

* rows from linear_start on are linear readouts, with STB and KN held low; the gate moves
* at a row boundary, where both are low
.param linear_start=1
bstb stb_drv 0 v = time < linear_start ? v(stb_row) : 0
bkn kn_drv 0 v = time < linear_start ? v(kn_row) : 0
rsel sel_drv sel 200 noisy=0
raz az_drv az 200 noisy=0
rsh sh_drv sh 200 noisy=0
rtr tr_drv tr 200 noisy=0
rrstb rstb_drv rstb 200 noisy=0
rstrobe stb_drv stb 200 noisy=0
rkn kn_drv kn 200 noisy=0
