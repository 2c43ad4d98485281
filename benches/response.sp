* response: the five outputs against the differential input, one range a run

* Run by benches/settle.py: the multitone starts from the settled state of
* the filter. A drive of 3 mV per tone and input keeps the filter linear,
* and each tone's phasor is read over the last whole base period.

.include fixture.spi
.param tone_scale={1+9*range_high}
.include tones.spi

vdd vdd 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vcm) v(lp) v(hp) v(bp) v(bs) v(ap)
* Drive runs 50 ms before the low range's 0.5 s base period and 5 ms
* before the high range's 50 ms. The high range steps at 10 a period of its
* highest tone, and the low range at 10 a period of 5 f0, the highest tone
* that the figures read. Twice the high range's step added 1.7 % to its
* match error at tt; the low range's added 0.5 % (design notes 44 and 47).
if high = 0
  tran 200u 550m
else
  tran 10u 55m
end
wrdata response_{$band}.txt v(vinp) v(vinn) v(vcm) v(lp) v(hp) v(bp) v(bs) v(ap)
.endc
.end
