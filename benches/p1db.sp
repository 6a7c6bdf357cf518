p1db input compression from five short levels at typical
.include common/analog.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include common/search.inc
foreach level 40 22 18 14 10
  alterparam rf_dbm = -$level
  reset
  save v(if_p) v(if_n)
  tran 1p 16n 0 1p
  wrdata if_minus$level v(if_p) v(if_n)
  destroy
end
.endc
