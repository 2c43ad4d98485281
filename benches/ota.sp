* ota: transconductance, noise, supply rejection and headroom of one MI-OTA

* Run by benches/settle.py, one range a run, from the settled state.

* The cell is fed by its bias bank as in the filter, and in1p carries the
* signal through 10 kOhm. The noise is referred to in1p and integrated from
* 1 Hz to 2 f0.

.include ../cells/smiquad.spice
.param range_high=0

vdd    vdd     0     dc {vdd} ac 0
vsig   sig     0     dc {vcm} ac 1
rsig   sig     in    10k
vcmsrc cmsrc   0     {vcm}
rcm    cmsrc   vcm   10k
iiref  vdd     iref  {iref}
ciref  iref    0     1p
vrange rangein 0     {range_high*vdd}
rrange rangein range 10k

xbias iref range vcm vbg ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias_bank

* the integrator gm1's cell on the x1 leg ib1; a 10 MOhm load to VCM keeps
* the output near VCM, and the zero-volt source in series reads the output
* current, which is gm times the input while the load is far below the
* output resistance
xgm   in  vcm vcm vcm vcm vcm out ib1 vbg wp wn vdd 0 mi_ota
vout  out outr 0
rload outr vcm 10meg
xdwpa wp 0 ddnwpsub w={well_w} l={well_l}
xdwpb wp 0 ddnwpsub w={well_w} l={well_l}
xdwna wn 0 ddnwpsub w={well_w} l={well_l}
xdwnb wn 0 ddnwpsub w={well_w} l={well_l}

* unused bank outputs feed OTA-like PMOS diodes so that the bank sits as in the filter
xl6 ib6 ib6 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl2 ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl3 ib3 ib3 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl4 ib4 ib4 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl5 ib5 ib5 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.control
* headroom nodes of the cell
wrdata ota_{$band}_op.txt v(out) v(vcm) v(vdd) v(xgm.s1) v(xgm.s2) v(xgm.d1) v(xgm.d2) v(xgm.x5) v(xgm.d5) v(xgm.x6) v(xgm.xp7) v(xgm.xp8) v(xgm.xp9) v(xgm.mid) v(wp) v(wn)

ac dec 10 1 100k
wrdata ota_{$band}_gm.txt i(vout)

alter vsig acmag=0
alter vdd acmag=1
ac dec 10 1m 10k
wrdata ota_{$band}_supply.txt i(vout)
alter vdd acmag=0
alter vsig acmag=1
ac dec 10 1m 10k
wrdata ota_{$band}_signal.txt i(vout)

if high = 0
  noise v(out) vsig dec 20 1 250
else
  noise v(out) vsig dec 20 1 2.5k
end
setplot previous
wrdata ota_{$band}_noise.txt inoise_spectrum
.endc
.end
