* q1 collector current in mission mode at the code held in vector code
let apply = code
let apply_previous = code
.include apply_code.inc
alterparam half=1
alterparam replica=0
reset
op
let collector_current = @q.xdut.xcore.xlna.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_2.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_3.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_4.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_5.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_6.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_7.qnpn13g2[ic] + @q.xdut.xcore.xlna.xq1_8.qnpn13g2[ic]
