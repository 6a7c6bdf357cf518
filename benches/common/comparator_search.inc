* search on the transistor comparator, one transient per bit from the msb
* with the half unit off and the replica on, leaving the result in code and
* the last trial in previous
alterparam half=0
alterparam replica=1
let code = 0
let previous = 0
let bit = 8
while bit gt 0
  let trial = code + bit
  let apply = trial
  let apply_previous = previous
  .include apply_code.inc
  reset
  save v(decision)
  tran 0.5n 200n
  meas tran decision_level find v(decision) at=195n
  if decision_level lt 0.6
    let code = trial
  end
  let previous = trial
  destroy
  let bit = floor(bit/2)
end
