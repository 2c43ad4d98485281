* stability: loop gain of the follower, the summers and the filter loop

* Run by benches/settle.py, one range a run, from the settled state.

* The filter is wired here as in smiquad.spice, with a zero-volt probe at
* each summer output and at the input of gm2, where only the filter loop
* passes. Each probe is driven once as a voltage and once as a current.

.include ../cells/smiquad.spice
.param range_high=0

vdd    vdd     0     {vdd}
vsigp  sigp    0     {vcm}
vsign  sign    0     {vcm}
rsigp  sigp    vinp  10k
rsign  sign    vinn  10k
vcmsrc cmsrc   0     {vcm}
rcm    cmsrc   vcm   10k
iiref  vdd     iref  {iref}
ciref  iref    0     1p
vrange rangein 0     {range_high*vdd}
rrange rangein range 10k

* ------------------------------------------------------------ filter
xbias iref range vcm vbg ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias_bank
xgm6  vinp vinn vcm  vi   vcm  vcm  vi6 ib6 vbg wp6 wn6 vdd 0 mi_ota
xgm3  vi   bp   vcm  lp   vcm  hp   hp3 ib3 vbg wp3 wn3 vdd 0 mi_ota
xgm4  vi   bp   vcm  bs   vcm  vcm  bs4 ib4 vbg wp4 wn4 vdd 0 mi_ota
xgm5  vi   bp   vcm  bp   vcm  ap   ap5 ib5 vbg wp5 wn5 vdd 0 mi_ota
xgm2  hp2  vcm  vcm  vcm  vcm  vcm  bp  ib2 vbg wp2 wn2 vdd 0 mi_ota
xgm1  bp   vcm  vcm  vcm  vcm  vcm  lp  ib1 vbg wp1 wn1 vdd 0 mi_ota
xc1 lp 0 cap_c1
xc2 bp 0 cap_c2
xwells wp1 wn1 wp2 wn2 wp3 wn3 wp4 wn4 wp5 wn5 wp6 wn6 0 smiquad_wells
xwires vi hp bp lp bs ap vbg 0 smiquad_wires

* ------------------------------------------------------------ probes
vz6 vi6 vi  dc 0 ac 0
iz6 0   vi  dc 0 ac 0
vz3 hp3 hp  dc 0 ac 0
iz3 0   hp  dc 0 ac 0
vz4 bs4 bs  dc 0 ac 0
iz4 0   bs  dc 0 ac 0
vz5 ap5 ap  dc 0 ac 0
iz5 0   ap  dc 0 ac 0
vz2 hp  hp2 dc 0 ac 0
iz2 0   hp2 dc 0 ac 0

* ------------------------------------------------------------ next-stage loads
xllp lp 0 cap_cmim w=18.26u l=18.26u
xlhp hp 0 cap_cmim w=18.26u l=18.26u
xlbp bp 0 cap_cmim w=18.26u l=18.26u
xlbs bs 0 cap_cmim w=18.26u l=18.26u
xlap ap 0 cap_cmim w=18.26u l=18.26u

.control
save v(lp) v(bp) v(vcm) v(vi6) v(vi) v(hp3) v(hp) v(bs4) v(bs) v(ap5) v(ap) v(hp2) i(vz6) i(vz3) i(vz4) i(vz5) i(vz2)
wrdata stability_{$band}_op.txt v(lp) v(hp) v(bp) v(bs) v(ap) v(vcm)
foreach k 6 3 4 5 2
  alter vz$k acmag=1
  ac dec 10 10m 1meg
  wrdata stability_{$band}_{$k}_v.txt v(vi6) v(vi) v(hp3) v(hp) v(bs4) v(bs) v(ap5) v(ap) v(hp2)
  alter vz$k acmag=0
  alter iz$k acmag=1
  ac dec 10 10m 1meg
  wrdata stability_{$band}_{$k}_i.txt i(vz6) i(vz3) i(vz4) i(vz5) i(vz2)
  alter iz$k acmag=0
end
.endc
.end
