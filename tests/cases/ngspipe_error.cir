RC charge with an undefined subcircuit
vsupply in 0 dc 1
rload in out 1k
cload out 0 1n ic=0
xmissing out 0 no_such_block
.end
