* distortion: LP at 100 mVpp differential and f0/10, both ranges

* A settled start at the slow corner takes five bulk-node time constants of
* about 70 s, too long for every mismatch sample, so each run starts from
* power-up (uic) and the sine runs from the start. The bulk nodes are then
* still settling: the LP and AP DC figures are read 0.4 s (low range) and
* 40 ms (high range) after power-up.

.include fixture.spi

.param fsig={10*(1+9*range_high)}

vdd vdd 0 dc {vdd} pwl(0 0 5m {vdd})
vsigp sigp 0 sin({vcm} {25m*signal} {fsig} 0 0 0)
vsign sign 0 sin({vcm} {25m*signal} {fsig} 0 0 180)

.control
set wr_singlescale
set wr_vecnames
save v(lp) v(ap) v(vcm)

* low range from power-up (uic): two periods of settling, two measured
tran 50u 400m uic
wrdata distortion_low.txt v(lp) v(ap) v(vcm)

* high range
alterparam range_high=1
reset
tran 5u 40m uic
wrdata distortion_high.txt v(lp) v(ap) v(vcm)
.endc
.end
