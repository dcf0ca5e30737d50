* A .param with a garbled expression
.param rbad = {1k +* 2}
V1 a 0 1
R1 a 0 {rbad}
.tran 10p 1n
.end
