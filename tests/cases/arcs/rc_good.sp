* rc step
v1 a 0 pwl(0 0 1n 0 1.01n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 5n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.endc
.end
