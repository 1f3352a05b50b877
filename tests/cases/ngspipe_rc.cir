RC charge from a DC source, 1 kOhm into 1 nF
vsupply in 0 dc 1
rload in out 1k
cload out 0 1n ic=0
.end
