* single RC of 10 ps: 1 kohm into 10 fF
r1  in   out  1k
c1  out  0    10f
.end
