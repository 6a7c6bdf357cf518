model trim replica current at each dac code, the untrimmed lna current and the search on the transistor comparator
.include model_header.spice
.include model_cells.spice
.include ../common/analog.inc
.param lo_amp=0 rf_on=0 strobe_at=161n
.control
set num_threads=1
let reference_current = @iref[dc]
echo "model_reference $&reference_current"

* The drops across R_C and R_C/2 give the replica current without a sense
* source, since the extracted core keeps no device names.
alterparam half=0
alterparam replica=1
alterparam reference=1
let code = 0
while code lt 17
  let apply = code
  if code eq 16
    let apply = 0
    alterparam half=1
  end
  let apply_previous = apply
  .include ../common/apply_code.inc
  reset
  op
  let replica_drop = v(vdd) - v(xdut.replica)
  let reference_drop = v(vdd) - v(iref)
  echo "model_table $&code $&replica_drop $&reference_drop"
  destroy
  let code = code + 1
end
.include ../common/comparator_search.inc
echo "model_transistor_code $&code"
echo "model_msb_strobe $&msb_strobe_replica $&msb_strobe_reference"

* untrimmed lna current, code 8 in mission mode
let code_before = previous
let code = 8
.include ../common/mission_current.inc
echo "model_untrimmed $&collector_current"

* replica at code 8 with the half unit on, against which the lna current is read
alterparam half=1
alterparam replica=1
alterparam reference=1
let apply = 8
let apply_previous = 8
.include ../common/apply_code.inc
reset
op
let replica_drop = v(vdd) - v(xdut.replica)
let reference_drop = v(vdd) - v(iref)
echo "model_replica_code8 $&replica_drop $&reference_drop"
.endc
