* divider: bulk-node admittance of one MI-OTA follower, one range a run

* Run by benches/settle.py from the settled state.

* The OTA is wired as the input follower gm6 with its bias bank, well
* diodes and next-stage load. A unit AC current into each bulk node in turn
* gives the node admittance, from which the high-pass corner follows. The
* row is read on wp: wn takes the follower's feedback, whose loop adds its
* own conductance to that node, so its figure is printed for the review only.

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

.control
save v(wp) v(wn) v(vcm) v(vinp) v(vinn) v(vi)
wrdata divider_{$band}_op.txt v(wp) v(wn) v(vcm) v(vinp) v(vinn) v(vi)
foreach side wp wn
  alter i$side acmag=1
  ac dec 10 1u 1k
  wrdata divider_{$band}_{$side}.txt v($side)
  alter i$side acmag=0
end
.endc
.end
