* A resistor whose value names a .param that is never defined
V1 a 0 1
R1 a 0 {rload_nowhere}
.tran 10p 1n
.end
