step check case: a deck with one transient
V1 a 0 PULSE(0 1 1n 0.2n 0.2n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 0.1n 40n 0 0.5n
meas tran rise_ns when v(b)=0.5 rise=1
.endc
.end
