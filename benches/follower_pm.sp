* follower: phase margin of one MI-OTA as the input follower gm6

* Run by benches/settle.py, one range a run, from the settled state. The
* follower drives the three MI inputs of the summers through a zero-volt
* probe, which is driven once as a voltage and once as a current.

.include ../cells/smiquad.spice
.include ../cells/bias_bank.spice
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

xbias iref range vcm vbg ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias_bank
xdut  vinp vinn vcm vi vcm vcm vo ib6 vbg wp wn vdd 0 mi_ota
xdwpa wp 0 ddnwpsub w={well_w} l={well_l}
xdwpb wp 0 ddnwpsub w={well_w} l={well_l}
xdwna wn 0 ddnwpsub w={well_w} l={well_l}
xdwnb wn 0 ddnwpsub w={well_w} l={well_l}

* unused bank outputs feed OTA-like PMOS diodes so that the bank sits as in the filter
xl1 ib1 ib1 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl2 ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl3 ib3 ib3 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl4 ib4 ib4 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl5 ib5 ib5 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* probe
vz vo vi dc 0 ac 0
iz 0  vi dc 0 ac 0

* next stage: the in1p inputs of gm3, gm4 and gm5, and the routing to them
xcb3 vi 0 cap_cmim w={cb_w} l={cb_w}
xcb4 vi 0 cap_cmim w={cb_w} l={cb_w}
xcb5 vi 0 cap_cmim w={cb_w} l={cb_w}
xcvi vi 0 cparasitic c=20f

.control
save v(vo) v(vi) i(vz)
alter vz acmag=1
ac dec 10 1m 10meg
wrdata follower_{$band}_v.txt v(vo) v(vi)
alter vz acmag=0
alter iz acmag=1
ac dec 10 1m 10meg
wrdata follower_{$band}_i.txt i(vz)
alter iz acmag=0
.endc
.end
