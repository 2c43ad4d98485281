* divider: bulk-node admittance and input weights of the MI-OTA dividers, one range a run

* Run by benches/settle.py from the settled state.

* The follower gm6, with its bias bank, well diodes and next-stage load,
* gives the node admittance from a unit AC current into each bulk node in
* turn, from which the high-pass corner follows. The row is read on wp: wn
* takes the follower's feedback, whose loop adds its own conductance to that
* node, so its figure is printed for the review only.
*
* A second cell on the bank's ib1, wired as the integrator gm1 with its
* output into 10 MOhm to VCM as in the ota testbench, gives the weights. Each
* of its inputs is driven alone through 10 kOhm, and its bulk node's response
* at 0.1 mHz and at 10 kHz gives that input's DC and in-band weight.

.include follower.spi

vdd    vdd     0     {vdd}
vsigp  sigp    0     {vcm}
vsign  sign    0     {vcm}
vcmsrc cmsrc   0     {vcm}

* next stage: one MI input beside the fixture's 0.5 pF
xnext vi 0 cap_cmim w={cb_w} l={cb_w}

* measuring currents
iwp 0 wp dc 0 ac 0
iwn 0 wn dc 0 ac 0

* ------------------------------------------------------------ weight cell
vw1p  s1p    0      dc {vcm} ac 0
vw1n  s1n    0      dc {vcm} ac 0
vw2p  s2p    0      dc {vcm} ac 0
vw2n  s2n    0      dc {vcm} ac 0
vw3p  s3p    0      dc {vcm} ac 0
vw3n  s3n    0      dc {vcm} ac 0
rw1p  s1p    a1p    10k
rw1n  s1n    a1n    10k
rw2p  s2p    a2p    10k
rw2n  s2n    a2n    10k
rw3p  s3p    a3p    10k
rw3n  s3n    a3n    10k
xwt   a1p a1n a2p a2n a3p a3n aout ib1 vbg wp1 wn1 vdd 0 mi_ota
vaout aout   aoutr  0
raout aoutr  vcm    10meg
xdwp1a wp1 0 ddnwpsub w={well_w} l={well_l}
xdwp1b wp1 0 ddnwpsub w={well_w} l={well_l}
xdwn1a wn1 0 ddnwpsub w={well_w} l={well_l}
xdwn1b wn1 0 ddnwpsub w={well_w} l={well_l}

.control
save v(wp) v(wn) v(vcm) v(vinp) v(vinn) v(vi) v(wp1) v(wn1) v(a1p) v(a1n) v(a2p) v(a2n) v(a3p) v(a3n)
wrdata divider_{$band}_op.txt v(wp) v(wn) v(vcm) v(vinp) v(vinn) v(vi)
foreach side wp wn
  alter i$side acmag=1
  ac dec 10 1u 1k
  wrdata divider_{$band}_{$side}.txt v($side)
  alter i$side acmag=0
end
foreach input 1p 2p 3p 1n 2n 3n
  alter vw$input acmag=1
  ac dec 1 100u 10k
  wrdata divider_{$band}_w{$input}.txt v(a$input) v(wp1) v(wn1)
  alter vw$input acmag=0
end
.endc
.end
