RC step for the ngspice driver tests
vin in 0 dc 0
r1 in out 1k
c1 out 0 1n
.end
