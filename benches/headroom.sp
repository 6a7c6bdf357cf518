headroom q1 collector-base bias at dc and collector-emitter peak at -22 dbm
.include common/analog.inc
.param rf_dbm=-22
.control
set num_threads=1
.include common/search.inc
op
let vcb = v(xdut.collector) - v(xdut.xcore.base)
echo "vcb_min_v = $&vcb"
destroy
save v(xdut.collector) v(xdut.emitter)
tran 1p 6n 0 1p
let vce = v(xdut.collector) - v(xdut.emitter)
meas tran vce_max_v max vce from=3n to=6n
.endc
