Two RC nodes settling from an initial condition for the measurement tests
* ==============================================================================
* rc_settle.sp
* Two RC nodes settling towards 0.27 V with 0.3 s and 3 s
* ==============================================================================

* tau = r*c: 1 MOhm and 10 MOhm on 300 nF
vend end 0  dc 0.27
r1   end fast 1meg
c1   fast 0   300n ic=0.35
r2   end slow 10meg
c2   slow 0   300n ic=0.23

.control
set wr_singlescale
set wr_vecnames
tran 5m 2 uic
wrdata rc_settle.txt v(fast) v(slow)
quit
.endc

.end
