* ---------------------------------------------------------------------------
* fixture.spi  Smiquad macro with its board-side drive and loads
* ---------------------------------------------------------------------------
* The deck gives the supply source on vdd, the signal sources on sigp and
* sign, and the parameters range_high (0 low range, 1 high range) and signal
* (1, the scale of every drive, 0 while the filter settles).

.include ../cells/smiquad.spice

.param range_high=0 signal=1

xdut vinp vinn vcm iref range lp hp bp bs ap vdd 0 smiquad

* ------------------------------------------------------------ source impedances
rsigp  sigp    vinp  10k
rsign  sign    vinn  10k
vcmsrc cmsrc   0     dc {vcm} pwl(0 0 5m {vcm})
rcm    cmsrc   vcm   10k
iiref  vdd     iref  {iref}
ciref  iref    0     1p
vrange rangein 0     {range_high*vdd}
rrange rangein range 10k

* ------------------------------------------------------------ next-stage loads
xllp lp 0 cap_cmim w=18.26u l=18.26u
xlhp hp 0 cap_cmim w=18.26u l=18.26u
xlbp bp 0 cap_cmim w=18.26u l=18.26u
xlbs bs 0 cap_cmim w=18.26u l=18.26u
xlap ap 0 cap_cmim w=18.26u l=18.26u
