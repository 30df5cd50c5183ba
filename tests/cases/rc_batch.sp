rc step with operating point and transient plots
va a 0 pwl(0 0 1n 0 1.001n 1)
* 1 ns time constant
r1 a b 1k
c1 b 0 1p $ with r1, 1 ns
.op
.tran 10p 6n 0 10p
.end
