* ---------------------------------------------------------------------------
* smiquad.spice  universal gm-C biquad, top level
* ---------------------------------------------------------------------------

.include cap_arrays.spice

* ------------------------------------------------------------ shared sizes
* one of the two n-wells of each MI-OTA input side (half of M1 with half of
* M11), as drawn in layout/mi_ota.tcl; the extracted cell has no well diode
.param well_w=5.8u well_l=6.78u
* one MI-OTA input capacitor, for benches that load a node like a next stage
.param cb_w=10.4u

* ------------------------------------------------------------ top level
.subckt smiquad vinp vinn vcm iref range lp hp bp bs ap vdd vss

xbias iref range vcm vbg ib1 ib2 ib3 ib4 ib5 ib6 vdd vss bias_bank

* input follower
*     in1p in1n in2p in2n in3p in3n out ib  vbg wp  wn
xgm6  vinp vinn vcm  vi   vcm  vcm  vi  ib6 vbg wp6 wn6 vdd vss mi_ota

* summers: HP = VI - BP - LP, BS = VI - BP, AP = VI - 2 BP
xgm3  vi   bp   vcm  lp   vcm  hp   hp  ib3 vbg wp3 wn3 vdd vss mi_ota
xgm4  vi   bp   vcm  bs   vcm  vcm  bs  ib4 vbg wp4 wn4 vdd vss mi_ota
xgm5  vi   bp   vcm  bp   vcm  ap   ap  ib5 vbg wp5 wn5 vdd vss mi_ota

* integrators
xgm2  hp   vcm  vcm  vcm  vcm  vcm  bp  ib2 vbg wp2 wn2 vdd vss mi_ota
xgm1  bp   vcm  vcm  vcm  vcm  vcm  lp  ib1 vbg wp1 wn1 vdd vss mi_ota

* integrating capacitors, trimmed for the MI input loading
xc1 lp vss cap_c1
xc2 bp vss cap_c2

xwells wp1 wn1 wp2 wn2 wp3 wn3 wp4 wn4 wp5 wn5 wp6 wn6 vss smiquad_wells
xwires vi hp bp lp bs ap vbg vss smiquad_wires

* n-well of the bias bank's VBG replica, tied to VCM
xdrep vcm vss ddnwpsub w=6u l=3u

.ends smiquad

* ------------------------------------------------------------ well diodes
* The MOS model has no well junction, so the n-well of every input side is
* added here at its drawn size.
.subckt smiquad_wells wp1 wn1 wp2 wn2 wp3 wn3 wp4 wn4 wp5 wn5 wp6 wn6 vss
xdwp1a wp1 vss ddnwpsub w={well_w} l={well_l}
xdwp1b wp1 vss ddnwpsub w={well_w} l={well_l}
xdwn1a wn1 vss ddnwpsub w={well_w} l={well_l}
xdwn1b wn1 vss ddnwpsub w={well_w} l={well_l}
xdwp2a wp2 vss ddnwpsub w={well_w} l={well_l}
xdwp2b wp2 vss ddnwpsub w={well_w} l={well_l}
xdwn2a wn2 vss ddnwpsub w={well_w} l={well_l}
xdwn2b wn2 vss ddnwpsub w={well_w} l={well_l}
xdwp3a wp3 vss ddnwpsub w={well_w} l={well_l}
xdwp3b wp3 vss ddnwpsub w={well_w} l={well_l}
xdwn3a wn3 vss ddnwpsub w={well_w} l={well_l}
xdwn3b wn3 vss ddnwpsub w={well_w} l={well_l}
xdwp4a wp4 vss ddnwpsub w={well_w} l={well_l}
xdwp4b wp4 vss ddnwpsub w={well_w} l={well_l}
xdwn4a wn4 vss ddnwpsub w={well_w} l={well_l}
xdwn4b wn4 vss ddnwpsub w={well_w} l={well_l}
xdwp5a wp5 vss ddnwpsub w={well_w} l={well_l}
xdwp5b wp5 vss ddnwpsub w={well_w} l={well_l}
xdwn5a wn5 vss ddnwpsub w={well_w} l={well_l}
xdwn5b wn5 vss ddnwpsub w={well_w} l={well_l}
xdwp6a wp6 vss ddnwpsub w={well_w} l={well_l}
xdwp6b wp6 vss ddnwpsub w={well_w} l={well_l}
xdwn6a wn6 vss ddnwpsub w={well_w} l={well_l}
xdwn6b wn6 vss ddnwpsub w={well_w} l={well_l}
.ends smiquad_wells

* ------------------------------------------------------------ wire loads
* Estimated routing between the OTA cells, the capacitor arrays and the pins.
.subckt smiquad_wires vi hp bp lp bs ap vbg vss
xcvi  vi  vss cparasitic c=20f
xchp  hp  vss cparasitic c=30f
xcbp  bp  vss cparasitic c=40f
xclp  lp  vss cparasitic c=30f
xcbs  bs  vss cparasitic c=20f
xcap  ap  vss cparasitic c=20f
xcvbg vbg vss cparasitic c=60f
.ends smiquad_wires
