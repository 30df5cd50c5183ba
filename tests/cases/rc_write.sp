rc step written as binary and ascii
va a 0 pwl(0 0 1n 0 1.001n 1)
* 1 ns time constant
r1 a b 1k
c1 b 0 1p $ with r1, 1 ns
.control
set num_threads=1
tran 10p 6n 0 10p
set filetype=binary
write rc_binary.raw v(a) v(b) i(va)
set filetype=ascii
write rc_ascii.raw v(a) v(b) i(va)
.endc
.end
