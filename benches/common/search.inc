* operating point search of the fused code, replica against the reference
alterparam half=0
alterparam replica=1
alterparam reference=1
let code = 0
let bit = 8
while bit gt 0
  let apply = code + bit
  let apply_previous = apply
  .include apply_code.inc
  reset
  op
  if v(xdut.replica) ge v(iref)
    let code = apply
  end
  destroy
  let bit = floor(bit/2)
end
echo "fuse_code = $&code"

* mission mode at the fused code, with the iref pin open
let apply = code
let apply_previous = code
.include apply_code.inc
alterparam half=1
alterparam replica=0
alterparam reference=0
reset
