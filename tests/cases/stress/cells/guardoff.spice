* stress case: a macro top with one block
.subckt guardoff a b c vss
xblock a b c vss block
.ends guardoff
