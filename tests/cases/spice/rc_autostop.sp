* RC step with autostop: the run ends when v(out) crosses 0.5 V rising (about 1.74 ns), long
* before the .tran's 5 ns
.option autostop
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.meas tran stop_out when v(out)=0.5 rise=1
.tran 10p 5n
.end
