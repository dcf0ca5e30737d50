* The pulse train of pulse_train.sp run 40 times longer (4000 ns), with a largest step (4 ns) whose
* bound (1000 x 20 + 2000 = 22000 points) it passes too: a background run that is still going
* when the test sends its next command
V1 in 0 PULSE(0 1 0 5p 5p 5p 20p)
R1 in out 1k
C1 out 0 1f
.tran 4n 4000n 0 4n
.end
