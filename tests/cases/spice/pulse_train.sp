* A fast pulse train into a small RC with a coarse largest step (1 ns over 100 ns): ngspice puts a
* time point on every pulse corner, about 88000 accepted points, far beyond the session's bound of
* 100 x 20 + 2000 = 4000 points for this analysis (spice/bgwait.h)
V1 in 0 PULSE(0 1 0 5p 5p 5p 20p)
R1 in out 1k
C1 out 0 1f
.tran 1n 100n 0 1n
.end
