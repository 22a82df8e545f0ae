small deck for the wave output
.param vdd=1.8
v1 a 0 pulse(0 {vdd} 1n 80p 80p 2n 5n)
r1 a b 1k
c1 b 0 10f
.tran 20p 6n
.control
set num_threads=1
save v(a)
run
meas tran t_b when v(b)=0.9 rise=1
.endc
.param vdd=1.62
.end
