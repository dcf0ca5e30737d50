* RC ladder driven by a sine, run long enough for ngspice to report its progress (tstop 400 ns)
V1 in 0 SIN(0 1 100meg)
R1 in n1 1k
C1 n1 0 1p
R2 n1 n2 1k
C2 n2 0 1p
R3 n2 out 1k
C3 out 0 1p
.tran 1p 400n 0 1p
.end
