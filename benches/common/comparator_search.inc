* search on the transistor comparator, one transient per bit from the msb
* with the half unit off and the replica on, leaving the result in code,
* the last trial in previous and the msb trial's drops at its strobe
alterparam half=0
alterparam replica=1
let code = 0
let previous = 0
let bit = 8
let msb_strobe_replica = 0
let msb_strobe_reference = 0
while bit gt 0
  let trial = code + bit
  let apply = trial
  let apply_previous = previous
  .include apply_code.inc
  reset
  save v(decision) v(vdd) v(xdut.replica) v(iref)
  tran 0.5n 200n
  meas tran decision_level find v(decision) at=195n
  * the drops across R_C at the msb trial's strobe, which the model reads
  if bit eq 8
    let replica_drop = v(vdd) - v(xdut.replica)
    let reference_drop = v(vdd) - v(iref)
    meas tran replica_at_strobe find replica_drop at=160n
    meas tran reference_at_strobe find reference_drop at=160n
    let msb_strobe_replica = replica_at_strobe
    let msb_strobe_reference = reference_at_strobe
  end
  if decision_level lt 0.6
    let code = trial
  end
  let previous = trial
  destroy
  let bit = floor(bit/2)
end
