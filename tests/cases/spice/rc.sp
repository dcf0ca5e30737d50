* RC step: a plain R/C/V deck for the session tests (tstop 5 ns)
V1 in 0 PWL(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.end
