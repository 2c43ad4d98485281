* follower_dc: static gain of the input follower gm6 at +-50 mV

* Below the divider corner the pseudo-resistors alone set the bulk nodes, so
* a static input is shared by them as by a resistive divider only while each
* stays near its linear range. The OTA is wired as gm6 with its bias bank,
* well diodes and next-stage load, as in the divider testbench. Run by
* benches/follower_dc.py, which settles it once at +50 mV and once at -50 mV
* of static differential input.

.include follower.spi
.param vdiff=50m

vdd    vdd     0     {vdd}
vsigp  sigp    0     {vcm+vdiff/2}
vsign  sign    0     {vcm-vdiff/2}
vcmsrc cmsrc   0     {vcm}

* next stage: three MI inputs beside the fixture's 0.5 pF, as VI drives gm3, gm4 and gm5
xnext1 vi 0 cap_cmim w={cb_w} l={cb_w}
xnext2 vi 0 cap_cmim w={cb_w} l={cb_w}
xnext3 vi 0 cap_cmim w={cb_w} l={cb_w}

* the bank's ib1 into an OTA-like PMOS diode
xl1 ib1 ib1 vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.control
wrdata follower_dc_{case}_op.txt v(vi) v(vcm) v(vinp) v(vinn)
.endc
.end
