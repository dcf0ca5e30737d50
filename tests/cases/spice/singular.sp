* A loop of two voltage sources: the matrix is singular
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.tran 10p 5n
.end
