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
* 0.35 s of the low range's drive before its 0.5 s base period; 50 points
* a period of the highest tone
if high = 0
  tran 50u 850m
else
  tran 5u 85m
end
wrdata response_{$band}.txt v(vinp) v(vinn) v(vcm) v(lp) v(hp) v(bp) v(bs) v(ap)
.endc
.end
