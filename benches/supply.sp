* supply: VDD to LP transfer from 1 mHz to 10 kHz, one range a run

* Run by benches/settle.py, which settles the filter and holds its bulk
* nodes at the settled voltages before these lines.

.include fixture.spi

vdd   vdd  0 dc {vdd} ac 1
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}

.control
save v(lp) v(hp) v(bp) v(bs) v(ap) v(vcm)
wrdata supply_{$band}_op.txt v(lp) v(hp) v(bp) v(bs) v(ap) v(vcm)
ac dec 10 1m 10k
wrdata supply_{$band}.txt v(lp) v(vcm)
.endc
.end
