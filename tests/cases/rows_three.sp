three rows, one swing each
.param knee=0.25
.param swing0=0
.param swing1={knee / 2}
.param swing2=1.0
vcol col 0 pwl(0 {2 - swing0} 20u {2 - swing1} 40u {2 - swing2})
rcol col 0 1k
.control
save v(col)
tran 5n 59.85u 0 50n
foreach row 0 1 2
  let at_signal = $row * 20u + 3.95u
  meas tran col_signal find v(col) at=$&at_signal
end
.endc
.end
