* stress case: a macro top whose drawn block has two nets of one flat name
.subckt guardoff a b c vss
xclash a b c vss clash
.ends guardoff
