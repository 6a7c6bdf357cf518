* code bits from vector apply, previous bits from vector apply_previous
let b3 = floor(apply/8)
let b2 = floor((apply - 8*b3)/4)
let b1 = floor((apply - 8*b3 - 4*b2)/2)
let b0 = apply - 8*b3 - 4*b2 - 2*b1
alterparam code3 = $&b3
alterparam code2 = $&b2
alterparam code1 = $&b1
alterparam code0 = $&b0
let b3 = floor(apply_previous/8)
let b2 = floor((apply_previous - 8*b3)/4)
let b1 = floor((apply_previous - 8*b3 - 4*b2)/2)
let b0 = apply_previous - 8*b3 - 4*b2 - 2*b1
alterparam previous3 = $&b3
alterparam previous2 = $&b2
alterparam previous1 = $&b1
alterparam previous0 = $&b0
