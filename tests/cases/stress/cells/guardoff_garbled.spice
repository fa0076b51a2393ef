* stress case: a macro top whose block has a garbled device
.subckt guardoff a b c vss
xblock a b c vss garbled
.ends guardoff
