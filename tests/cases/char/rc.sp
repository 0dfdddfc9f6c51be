* ----------------------------------------------------------------------------
* rc.sp    test case: a 1 ns RC stage driven by a step at 1 ns
* ----------------------------------------------------------------------------
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1  in  out 1k
c1  out 0   1p
.end
