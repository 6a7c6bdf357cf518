* q1 collector current in mission mode after a step from code_before to code
* The step runs as a short transient from the operating point at code_before,
* because a fresh operating point at some codes stalls in the HBT self-heating model.
let apply = code
let apply_previous = code_before
.include apply_code.inc
alterparam half=1
alterparam replica=0
alterparam reference=0
reset
tran 1n 200n
let collector_current = i(vcollector_sense)[length(time)-1]
