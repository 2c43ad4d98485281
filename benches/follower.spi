* ---------------------------------------------------------------------------
* follower.spi  one MI-OTA wired as the input follower gm6, with its bank
* ---------------------------------------------------------------------------
* The deck gives the supply source on vdd, the signal sources on sigp and
* sign, the VCM source on cmsrc, the next stage's MI inputs on vi and a
* load on the bank's ib1.

.include ../cells/smiquad.spice
.param range_high=0

rsigp  sigp    vinp  10k
rsign  sign    vinn  10k
rcm    cmsrc   vcm   10k
iiref  vdd     iref  {iref}
ciref  iref    0     1p
vrange rangein 0     {range_high*vdd}
rrange rangein range 10k

xbias iref range vcm vbg ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias_bank
xdut  vinp vinn vcm vi vcm vcm vi ib6 vbg wp wn vdd 0 mi_ota
xdwpa  wp 0 ddnwpsub w={well_w} l={well_l}
xdwpb  wp 0 ddnwpsub w={well_w} l={well_l}
xdwna  wn 0 ddnwpsub w={well_w} l={well_l}
xdwnb  wn 0 ddnwpsub w={well_w} l={well_l}

* unused bank outputs feed OTA-like PMOS diodes so that the bank sits as in
* the filter; the deck loads ib1
xl2 ib2 ib2 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl3 ib3 ib3 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl4 ib4 ib4 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xl5 ib5 ib5 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* the board's 0.5 pF on VI
xload vi 0 cap_cmim w=18.26u l=18.26u
