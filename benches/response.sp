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
* Drive runs 0.1 s before the low range's 0.5 s base period and 10 ms
* before the high range's 50 ms. Steps are 10 a period of the highest tone;
* half the step moved Q by 0.5 % at tt (design note 44).
if high = 0
  tran 100u 600m
else
  tran 10u 60m
end
wrdata response_{$band}.txt v(vinp) v(vinn) v(vcm) v(lp) v(hp) v(bp) v(bs) v(ap)
.endc
.end
