* stress case: a macro top with a schematic block and a drawn one
.subckt guardoff a b c vss
xblock a b c vss block
xdeep  a b c vss deep
.ends guardoff
