*========================================================================
* mi_ota.spice
* Three-input bulk-driven OTA for Smiquad
*========================================================================

.subckt mi_ota in1p in1n in2p in2n in3p in3n out ib vbg wp wn vdd vss

*------------------------------------------------------------------------
* Bias input and PMOS current sources
*------------------------------------------------------------------------
XM13    xp13 ib vdd vdd         sg13_lv_pmos  w=16u l=8u ng=4         as=4.24p ad=3.04p ps=26.12u pd=17.52u                          $ ib diode; 128 um2, W/L 2, so that XM7 against XM8 copies within 0.9 % (1 sigma)
XM13c   ib ib xp13 vdd          sg13_lv_pmos  w=40u l=1u ng=4         as=10.6p ad=7.6p ps=62.12u pd=41.52u                           $ S ratio 20 puts 3 UT across XM13
XM7     xp7 ib vdd vdd          sg13_lv_pmos  w=16u l=8u ng=4         as=4.24p ad=3.04p ps=26.12u pd=17.52u                          $ source for M1, copy of XM13; its flicker noise reaches the output unshared
XM7c    s1 ib xp7 vdd           sg13_lv_pmos  w=40u l=1u ng=4         as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ S ratio 20 over XM7, as XM13c
XM8     xp8 ib vdd vdd          sg13_lv_pmos  w=16u l=8u ng=4         as=4.24p ad=3.04p ps=26.12u pd=17.52u                          $ source for M2
XM8c    s2 ib xp8 vdd           sg13_lv_pmos  w=40u l=1u ng=4         as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ as XM7c
XM16    xp16 ib vdd vdd         sg13_lv_pmos  w=4u l=8u ng=1          as=1.36p ad=1.36p ps=8.68u pd=8.68u                            $ Iset/4 for the XMa5 booster
XM16c   g5 ib xp16 vdd          sg13_lv_pmos  w=10u l=1u ng=1         as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ S ratio 20 over XM16, as XM13c
XM17    xp17 ib vdd vdd         sg13_lv_pmos  w=4u l=8u ng=1          as=1.36p ad=1.36p ps=8.68u pd=8.68u                            $ Iset/4 for the XMa6 booster
XM17c   g6 ib xp17 vdd          sg13_lv_pmos  w=10u l=1u ng=1         as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ as XM16c

*------------------------------------------------------------------------
* Bulk-driven input pair
*------------------------------------------------------------------------
* Each side is split in two halves in wells of their own, placed A B B A
* with identical straps, so that wp and wn carry equal well perimeters.
XM1a    d1 vbg s1 wp            sg13_lv_pmos  w=4u l=0.5u ng=1        as=1.36p ad=1.36p ps=8.68u pd=8.68u                            $ half of M1: S = 16 a side, IC near 0.1 at 100 nA; short, as gate area loads wp and widens the wells
XM11a   mid vbg s1 wp           sg13_lv_pmos  w=2u l=0.5u ng=1        as=0.68p ad=0.68p ps=4.68u pd=4.68u                            $ m = 0.5 of XM1a, in its well
XM1b    d1 vbg s1 wp            sg13_lv_pmos  w=4u l=0.5u ng=1        as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as XM1a, second well of wp
XM11b   mid vbg s1 wp           sg13_lv_pmos  w=2u l=0.5u ng=1        as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM11a
XM2a    d2 vbg s2 wn            sg13_lv_pmos  w=4u l=0.5u ng=1        as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as XM1a, first well of wn
XM12a   mid vbg s2 wn           sg13_lv_pmos  w=2u l=0.5u ng=1        as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM11a
XM2b    d2 vbg s2 wn            sg13_lv_pmos  w=4u l=0.5u ng=1        as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as XM1a, second well of wn
XM12b   mid vbg s2 wn           sg13_lv_pmos  w=2u l=0.5u ng=1        as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM11a

*------------------------------------------------------------------------
* NMOS diodes and regulated-cascode copies
*------------------------------------------------------------------------
* An lv NMOS copy has an Early voltage near 1.6 V at any length, so a plain
* cascode leaves the output resistance near 3 GOhm at 20 nA. Each copy XM5,
* XM6 sits under a cascode whose gate is driven by a one-device amplifier
* XMa5, XMa6 at Iset/4. The amplifier holds the copy drain at its own gate
* voltage, which is the diode voltage because it runs at the diode's current
* density, and multiplies the cascode gain by its own gain.
XM3     d1 d1 vss vss           sg13_lv_nmos  w=10u l=10u ng=2        as=3.4p ad=1.9p ps=21.36u pd=10.76u                            $ two 5 um fingers: the kit model copies only whole fingers exactly; W/L = 1 keeps the diode near 0.1 V at 10 nA at tt, 100 um2 for the copy error
XM4     d2 d2 vss vss           sg13_lv_nmos  w=10u l=10u ng=2        as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ as XM3
XM5     x5 d2 vss vss           sg13_lv_nmos  w=15u l=10u ng=3        as=3.6p ad=3.6p ps=21.44u pd=21.44u                            $ three fingers, copy x1.5 of d2: gm to the output grows by 1.5 for 1 Iset more
XM5c    d5 g5 x5 vss            sg13_lv_nmos  w=8u l=2u ng=1          as=2.72p ad=2.72p ps=16.68u pd=16.68u                          $ wide for a low gate voltage g5, which XM16 must reach from vdd
XMa5    g5 x5 vss vss           sg13_lv_nmos  w=2.5u l=10u ng=1       as=0.85p ad=0.85p ps=5.68u pd=5.68u                            $ XM5 density at Iset/4, holds x5 near the diode voltage
XM6     x6 d1 vss vss           sg13_lv_nmos  w=15u l=10u ng=3        as=3.6p ad=3.6p ps=21.44u pd=21.44u                            $ output sink, copy x1.5 of d1
XM6c    out g6 x6 vss           sg13_lv_nmos  w=8u l=2u ng=1          as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as XM5c, cascode of the output sink
XMa6    g6 x6 vss vss           sg13_lv_nmos  w=2.5u l=10u ng=1       as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ as XMa5, holds x6

*------------------------------------------------------------------------
* PMOS output mirror
*------------------------------------------------------------------------
XM10    xp10 d5 vdd vdd         sg13_lv_pmos  w=20u l=2u ng=4         as=5.3p ad=3.8p ps=32.12u pd=21.52u                            $ mirror diode at 1.5 Iset; W/L 10 for a low VSG leaves d5 16 mV more at slow, where twice the width doubled the d5 and output capacitance
XM10c   d5 d5 xp10 vdd          sg13_lv_pmos  w=50u l=1u ng=5         as=11p ad=11p ps=62.2u pd=62.2u                                $ S ratio 10 over XM10; 1 um, 0.5 um lost 2 dB of supply rejection in a follower
XM9     xp9 d5 vdd vdd          sg13_lv_pmos  w=20u l=2u ng=4         as=5.3p ad=3.8p ps=32.12u pd=21.52u                            $ output source
XM9c    out d5 xp9 vdd          sg13_lv_pmos  w=50u l=1u ng=5         as=11p ad=11p ps=62.2u pd=62.2u  $ as XM10c, top device of the output source

*------------------------------------------------------------------------
* Input dividers
*------------------------------------------------------------------------
* The divider is compensated: each stack conducts so that an input's DC
* weight on its bulk node equals its capacitive weight, with the pair's
* gate-edge junctions counted as the rest of the node. A stack is three
* back-to-back pairs of cut-off lv PMOS in series, gates on the outer ends
* of each pair. Each pair sits in its own n-well tied to its common drain,
* because with the wells at vdd the body effect made the resistive path
* nonlinear (3.9 % THD at tt) and the well leakage shifted every bulk node.
XCB1p   wp in1p          cap_cmim      w=10.4u l=10.4u  $ 162 fF, equal on all six inputs so the three weights match; BP feedforward 2 % at most
XMR1p1  r1p_1 in1p in1p r1p_1       sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ W/L 0.83 outweighs the pair junctions at fast; 2.7 um2 holds a stack within 1.4 % (1 sigma)
XMR1p2  r1p_1 r1p_2 r1p_2 r1p_1     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1p3  r1p_3 r1p_2 r1p_2 r1p_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1p4  r1p_3 r1p_4 r1p_4 r1p_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1p5  r1p_5 r1p_4 r1p_4 r1p_5     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1p6  r1p_5 wp wp r1p_5           sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XCB2p   wp in2p          cap_cmim      w=10.4u l=10.4u  $ as XCB1p
XMR2p1  r2p_1 in2p in2p r2p_1       sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2p2  r2p_1 r2p_2 r2p_2 r2p_1     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2p3  r2p_3 r2p_2 r2p_2 r2p_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2p4  r2p_3 r2p_4 r2p_4 r2p_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2p5  r2p_5 r2p_4 r2p_4 r2p_5     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2p6  r2p_5 wp wp r2p_5           sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XCB3p   wp in3p          cap_cmim      w=10.4u l=10.4u  $ as XCB1p
XMR3p1  r3p_1 in3p in3p r3p_1       sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3p2  r3p_1 r3p_2 r3p_2 r3p_1     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3p3  r3p_3 r3p_2 r3p_2 r3p_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3p4  r3p_3 r3p_4 r3p_4 r3p_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3p5  r3p_5 r3p_4 r3p_4 r3p_5     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3p6  r3p_5 wp wp r3p_5           sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XCB1n   wn in1n          cap_cmim      w=10.4u l=10.4u  $ as XCB1p
XMR1n1  r1n_1 in1n in1n r1n_1       sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1n2  r1n_1 r1n_2 r1n_2 r1n_1     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1n3  r1n_3 r1n_2 r1n_2 r1n_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1n4  r1n_3 r1n_4 r1n_4 r1n_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1n5  r1n_5 r1n_4 r1n_4 r1n_5     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR1n6  r1n_5 wn wn r1n_5           sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XCB2n   wn in2n          cap_cmim      w=10.4u l=10.4u  $ as XCB1p
XMR2n1  r2n_1 in2n in2n r2n_1       sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2n2  r2n_1 r2n_2 r2n_2 r2n_1     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2n3  r2n_3 r2n_2 r2n_2 r2n_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2n4  r2n_3 r2n_4 r2n_4 r2n_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2n5  r2n_5 r2n_4 r2n_4 r2n_5     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR2n6  r2n_5 wn wn r2n_5           sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XCB3n   wn in3n          cap_cmim      w=10.4u l=10.4u  $ as XCB1p
XMR3n1  r3n_1 in3n in3n r3n_1       sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3n2  r3n_1 r3n_2 r3n_2 r3n_1     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3n3  r3n_3 r3n_2 r3n_2 r3n_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3n4  r3n_3 r3n_4 r3n_4 r3n_3     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3n5  r3n_5 r3n_4 r3n_4 r3n_5     sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1
XMR3n6  r3n_5 wn wn r3n_5           sg13_lv_pmos  w=1.5u l=1.8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ as XMR1p1

.ends mi_ota
