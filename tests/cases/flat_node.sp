node inside an instance reached by its flattened name

.subckt divider A B
R1 A MID 1k
R2 MID B 1k
.ends divider

V1 IN 0 dc 1 ac 1
X1 IN 0 divider
R3 x1.mid 0 1k
C1 x1.mid OUT 1n
R4 OUT 0 1k

.control
op
print v(x1.mid)
ac lin 1 100k 100k
let out_mag = mag(v(OUT))
print out_mag
.endc
.end
