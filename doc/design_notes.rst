==========================
Smiquad design notes
==========================

Each note gives a design failure met while building the filter, its cause
and the fix (or why there is none yet). Figures are from ngspice runs of the
schematic at the corner named unless a note says extracted; each note names
the testbench or block run that gave them. Notes 1 to 10 come from the first
cut, whose block runs of mi_ota and bias_bank were made while sizing and are
not kept as testbenches. Notes 21 onwards come from ``signoff sim`` runs of
single testbenches on 2026-12-24, some of them on variants of the cell made
in a scratch copy of the tree, which are described in the note and not kept.

1. MI-OTA gain
==============

The first MI-OTA cut was a plain current-mirror OTA with lv NMOS self-cascode
loads. Its DC gain was 22 dB at tt (block run of mi_ota), against an aim of 52 dB. The cause is the
lv NMOS output conductance at 10 nA: an sg13_lv_nmos of 1/10 um moves from
9.56 nA to 11.4 nA between 0.1 V and 0.4 V of drain voltage, an Early voltage
near 1.6 V for any length. The lv PMOS has 14 V to 75 V. The fix keeps every
lv NMOS copy under a two-device cascode (XM5c/XM5t, XM6c/XM6t) whose gate
vcn comes from a replica chain (XM15), so each copy sees exactly its diode's
drain voltage. A second variant with an hv NMOS output sink reached 40 dB at
tt but 30 dB at fast and never converged in a follower, so it was dropped.

2. Transconductance half the estimate
=====================================

gm measured 5.8 nS at 10 nA (0.58 Iset per volt) where the plan expected
0.9 Iset per volt. In weak inversion the triode degeneration at m = 0.5
divides the pair transconductance by 1 + 1/m = 3, not by (4m + 1)/(4m). The
degeneration is kept because it is the linearization of the technique, and
C1 and C2 are sized from the measured gm.

3. NMOS diodes at the fast corner
=================================

An lv NMOS diode at 10 nA sits at 20 mV to 50 mV at ff and 70 C. Self-cascode
diodes fell into triode there and the mirrors copied 2.1 times their input.
Plain diodes with the replica-held copies of note 1 fixed it.

4. Input pair leakage into the bulk
===================================

A 40/0.5 um input pair leaked 126 fA from its drain junctions into the bulk
node at tt, which the pseudo-resistors could not carry, so the bulk sat
20 mV low and followed vbg. The pair was narrowed to 4/0.25 um (ng = 2).

5. Well leakage at 70 C
=======================

The ddnwpsub diode leaks far more than the 1 fA per um2 assumed in the plan:
110 fA for a 2 um by 2 um well and 1.45 pA for 20 um by 20 um at fast (block
runs of the kit's diode alone), about 10 fA per um of perimeter. No pseudo-resistor reaches the 0.1 Hz divider
corner while carrying that current. The pseudo-resistors keep their wells at
vdd, so their junctions inject current that offsets part of the well
leakage. The divider row stays open.

6. Operating point does not converge
====================================

ngspice finds no DC operating point of the whole filter at a gmin of 1e-15 S,
and its transient fallback ends in a state with LP, BP and HP near vss that
the circuit never reaches from power-up. A 60 s power-up transient at tt (a
run made outside the testbenches, not kept)
settles within 2 mV of VCM on every output, with the bulk nodes 11 mV to
22 mV below VCM, so the circuit itself is stable. The cause is numerical: the
bulk nodes are TOhm nodes whose device currents carry fA-level noise, so
Newton meets no voltage tolerance below several mV there. A nodeset taken
from the settled transient did not help. The option reltol=1e-4 also made a
single follower fail, so it was dropped. The fix is twofold: the response,
distortion and power testbenches start from power-up (uic, with a VDD
ramp) and need no operating point, and the small-signal testbenches solve
the operating point to a few mV and pA (note 13).

7. Headroom at ten times the current
====================================

In the high range the summers run at 200 nA, where the three-device NMOS copy
stack went into triode (XM5t at 12 mV) and the summer gain error reached 25 %.
Widening the NMOS diodes to 6/6 um, the PMOS mirror to 10/4 um under a 50/1 um
top device, and the cascode XM5c to 2/10 um brings every stack to 67 mV or
more at 200 nA. The match error in the high range fell from 31.6 % to 12.0 %
(response testbench, tt).

8. Bias bank off legs
=====================

A thin-oxide unit at ff and 70 C sits at 20 mV to 110 mV of gate voltage, so
an off leg leaked half its current, and thin-oxide switches leaked 2.5 nA.
The unit, the switches and the inverters are thick-oxide devices.

9. Kit devices in the leaf cells
================================

The sign-off tool reads the leaf schematics and does not know the kit's
ddnwpsub and cparasitic subcircuits. The well diodes and wire loads were
therefore moved to the top level (cells/smiquad.spice), which the plan names
as their place anyway.

10. Testbench failures
======================

The first loop-gain combination had the sign of the current-injection term
swapped, which its unit test caught. The multitone response first leaked the
power-up drift into its lowest tones, so the tones are fitted together with
an offset and a parabolic drift and the single-period 4 Hz tone is left out.
Supplies stepped at time zero under uic stopped the transient in the well
diode (timestep too small), so VDD and VCM ramp up (note 14).

11. Summer gain and bandwidth
=============================

With plain cascodes the summers' loop gain at f0/10 was 34 dB in the low
range and 24 dB in the high range (stability testbench, tt), and the
followers crossed unity at 21 to 32 f0. The summer gain error and lag gave a
match error of 12.0 % at tt. The cause is the lv NMOS output conductance
(note 1): two stacked cascodes at 67 mV each were not saturated at 10 Iset.
Each NMOS copy now sits under one cascode whose gate is driven by a one-device
amplifier at Iset/4 (XMa5, XMa6, a regulated cascode), and the copies carry
1.5 Iset so that gm to the output grows by 1.5. Loop gain at f0/10 is now
38 dB in both ranges, the followers cross at 34 to 54 f0, and the match
error at tt is under 10 % in both ranges (response testbench). C1 and C2 were
scaled with the new gm.

12. Copies by width in the kit model
====================================

A 12/6 um lv NMOS copy of a 6/6 um diode carried 3.3 times the diode's
current, not twice (a two-device run at tt), and the power rose to 695 nW
(power testbench). The kit model
depends on finger width, so copies at a ratio are now whole fingers of the
diode's finger width (XM3 two 3 um fingers, XM5 three).

13. Operating point of the small-signal testbenches
===================================================

After note 11 the operating point of the whole filter in the high range fell
to ngspice's transient fallback again, ending with LP near 0.14 V, while the
power-up transient of the response testbench settles every output within
8 mV of VCM. Newton tolerances that converge at tt were found per testbench
(vntol 5 mV to 10 mV, abstol 10 pA to 100 pA); the operating point then
sits within 25 mV of the power-up transient's outputs, and the supply and
stability testbenches print every output's offset from VCM there so that a
wrong solution shows. Looser tolerances let Newton accept solutions with LP
above VDD. A power-up transient as the operating point (optran, 30 ms to
50 ms) settled the outputs in one case but failed or ended far from VCM in
others, and it leaves the bulk nodes, which take seconds, unsettled: the
divider corner read 393 Hz from it. rshunt did not help. The supply
testbench's figure below 0.3 Hz depends on the solution at the bulk nodes
and is not a settled DC measurement.

14. Start-up transient
======================

The power-up transient stopped at 0.3 ms to 0.5 ms with a time step too small
in a well diode, depending on the maximum step. A 5 ms ramp of VDD and VCM
removed it at the default step. The low-range response at a 50 us step
read 9.7 % against 6.6 % at 20 us, the error being in the tones below
f0/5: the simulator's tolerance on 0.3 V nodes is a large part of a 2 mV
tone. Tones of 5 mV a tone and input gave 6.4 % at 50 us, but 21 such tones
peak near 100 mV, and in the next run (with the three-pair pseudo-resistor
of note 19) the lowest tones were off by up to 14 %, which is read here as
the pseudo-resistors leaving their linear range; that was not isolated by a
separate run. The drive is now 15 tones of 3 mV, and the low range runs at a
25 us step.

15. Flicker noise
=================

LP output noise from 1 Hz to 200 Hz was 2.9 mVrms at tt (dynamic_range
testbench, whose .noise run also gave the contributions below) against a budget of
0.35 mVrms. The .noise contributions show flicker noise of the input pair
(each device 0.8 mVrms at LP) and of the pair's current sources XM7, XM8
(0.55 mVrms each) first: the bulk-driven input divides the gate-referred
noise by eta and the divider multiplies it by three. The pair went from
4/0.25 um to 8/0.5 um, which keeps the drain junction small, and the sources
from 2/4 um to 4/8 um: 1.9 mVrms, and the dynamic range is 36.4 dB at tt
against 40 dB. A further step (pair at 1 um, sources at 16 um) lowered the
OTA's input noise only from 1.07 to 0.95 mVrms and compressed its gm ratio
between the ranges from 9.70 to 9.46 (ota testbench, tt), so it was not
kept: the .noise contributions of one OTA are now spread over the pair
(0.44 mVrms each, referred to the input), the PMOS mirror (0.32), the NMOS
diodes (0.30) and the pair's sources (0.29). Reaching 40 dB needs about 2.3
times the area of all of them. The dynamic-range row stays open.

16. Supply rejection
====================

A 0.5 um top device in the PMOS output mirror (XM9c) lost 2 dB of supply
rejection in a follower and was set back to 1 um. The filter's rejection at
LP is 28 dB to 29 dB from 1 Hz to f0 and 19.5 dB below 0.1 Hz at tt (supply
testbench): the four OTAs in the LP path each reject VDD by about 41 dB (a
follower run of one OTA with AC on VDD, not kept). The rows stay open.

17. Headroom in the high range at the slow corner
=================================================

At ss, 0.6 V and 0 C in the high range the PMOS mirror diode sits at 0.41 V
below VDD, which leaves d5 at 0.19 V, while the NMOS copy below it needs its
diode voltage (0.2 V) plus a cascode's saturation. The stack collapses, the
summers took offsets of 25 mV to 30 mV in the first cut, and the match
error in the high range is 97 % at slow in the sign-off run of the present
cell (f0 1416 Hz, THD 13 %). Fixing it needs a lower-voltage mirror and is left
to the corner work; function_corners is open at slow.

18. Measurements on records still settling
==========================================

The bulk nodes settle with time constants near a second, so the transient
records still drift. A plain DFT leaked the drift into the harmonics (THD
2.3 % at 40 mVpp in the dynamic-range search) and into the lowest response
tones (17 % error at 16 Hz). Harmonics and tones are now fitted together
with an offset and a polynomial drift, the tones are 3 mV a tone and input,
and the low-range response settles for 0.35 s before its window.

19. Static gain of the follower
===============================

The follower testbench (gm6 with its bank, +-50 mV held for 5 s) gave a
static gain error of +9.3 % and an offset of +25 mV at tt (+6.9 % and
+15 mV with the 3 s hold that CI runs), which confirms
the second review's case 1: below the divider corner the single
back-to-back pair of each pseudo-resistor saturates. Three pairs in series,
each device three times as wide, brought the error to -2.6 % (offset
+15 mV), short of the 2 % row, but with them no Newton tolerance found the
whole filter's operating point in the high range, so the small-signal
testbenches gave no figures. The single pair was kept for now and the row
stays open; the three-pair pseudo-resistor waits for an operating point that
does not depend on Newton's method at the bulk nodes.

20. Testbench failures of the second cut
========================================

- The Q figure read the LP gain at the lowest tone, f0/13, where the record
  had not settled: q_low read 0.55 to 0.73 between runs of one netlist. It
  now reads the DC gain at the lowest tone inside the fit window, near f0/8.
- The dynamic-range search failed because THD fell with level below about
  150 mVpp (0.64 % at 100 mVpp, 0.39 % at 125 mVpp, tt): the residue of the
  record, not the filter, set it there. The search starts at 160 mVpp.
- The follower testbench's gain could not be formed, since a measurement of
  the first transient is not in the plot of the second; it is now read from
  that plot (tran1). Held for 5 s at a 20 us step, its three corner runs
  passed the 10 minute time-out in the sign-off run; the hold is 3 s at a
  50 us step (about 3 minutes a run).
- One mismatch sample of the supply testbench spent over 15 minutes in
  ngspice's transient fallback. Every testbench now has a time-out a few
  times its normal run, and a run that passes it fails.

21. Settled operating points
============================

Newton's operating point of the whole filter at vntol 5 mV to 10 mV and
abstol 10 pA to 100 pA (note 13) is not the settled state. In the supply
testbench at tt, ngspice's transient fallback put wn3 at 0.196 V where a
40 s transient settles it at 0.289 V, and the settled supply rejection is
10.6 dB at DC (low range) against the 19.5 dB read before. Three findings
shaped the settling of benches/settle.py.

- Even from .nodeset lines of every settled node, Newton fails on the whole
  filter at vntol 1 uV and abstol 1 fA: every analysis of a tt run fell back
  to a transient operating point. With every bulk node held at its settled
  voltage through 1 GOhm in series with 1e20 H, and vntol 100 uV with
  abstol 1 pA, Newton converges in about a second and the bulk nodes solve
  within 12 uV of the settled state, printed as bulk_error by every
  testbench. The hold is a short at DC and admits 1.6e-18 S at 1 mHz.
- A power-up from uic with a step on VDD stopped in the well diode's inner
  node (douter); a 5 ms ramp at a 50 us step cap runs. Settling from that
  state must not use uic, because wrnodev does not write the diode's inner
  node; without uic ngspice solves it with the other nodes held.
- ngspice takes the print step as its largest step. At a two-hundredth of
  the run the follower's settling at slow stopped at 25 s with 'timestep too
  small' in the well diode; at a thousandth it runs.
- The step also moves the settled state. The drawn follower at slow in the
  low range settled with wp and wn 3.9 mV apart and its output railed at
  0.145 V at 50 ms steps, 0.9 mV apart at 20 ms, 0.8 mV at 10 ms, 0.1 mV at
  5 ms and 0.0 mV at 2 ms; without its extracted capacitors it settled
  balanced at 50 ms. Neither abstol 1 fA, chgtol 1e-18 C, trtol 1 nor
  reltol 1e-6 removed the effect at long steps. Settling now runs at 5 ms
  steps at most. The common level of the two bulk nodes still differs by
  16 mV between 5 ms and 2 ms steps (0.267 V against 0.283 V), which is the
  remaining numerical uncertainty of a settled state at slow.

The slowest bulk node's time constant C/G, read from its admittance at
1 mHz, is 3.4 s to 4.1 s in the filter at tt (wn3, inside gm3's feedback),
1.5 s in the follower, 13 s to 36 s for one OTA at slow and 84 s for the
follower at slow in the low range, and 4 ms to 20 ms at fast. A settling
run is extended by five time constants until the bulk nodes drift less than
1 mV over its last fifth. The response testbench now starts its transients
from the settled state too: at tt the low range's match error fell from
8.9 % to 6.6 % (response testbench, schematic), so part of the error read
before was the bulk nodes still moving during the record. The distortion
testbench still starts from power-up, because at 5 ms steps a settled start
at slow (five time constants of about 70 s for the whole filter) takes
about eight minutes a range and the slow corner runs it for ten mismatch
samples; its DC figures are read 0.4 s after power-up.

22. Mirror and pair areas
=========================

For the mismatch offset (review B4) the NMOS diodes and copies went from
6/6 um to 10/10 um (2.8 times the area), the pair's current sources and the
ib diode to 16/8 um (four times), and a first version also took the pair to
four times its area and the PMOS mirror to twice its width. At tt that
version read f0 93.8 Hz, a low-range match error of 9.4 % and 7 of 30
mismatch samples with no f0 (15 of 30 before; response testbench, schematic,
unsettled records). The change review (design review, section 3) showed
that the larger pair adds about 60 fF to each bulk node and doubles the
well leakage, and that the wider mirror costs a quarter of the followers'
bandwidth, while the NMOS copies still set the offset; both went back to
their first sizes. The copies are at the largest W/L = 1 device of one
finger length (10 um); more area needs series devices, not yet done.

23. Bulk-node conductance at the fast corner
============================================

At fast (ff, 0.7 V, 70 C) the settled follower's bulk nodes have a corner
of 31 Hz in the low range and 41 Hz in the high range, and the follower's
loop gain never exceeds 0.68 in the low range, so its output sits 133 mV
from its input (divider testbench, schematic, and the follower testbench of
the first drawing of mi_ota, extracted). Three runs on
variants of the cell separated the causes.

- A compensating junction on each bulk node (a cut-off lv PMOS of 1 um or
  2 um by 0.5 um, source and drain on the node, gate and well at VDD)
  moved the bulk shift from -47 mV to -19 mV and +7 mV, but the corner
  stayed at 30 Hz and 29.5 Hz, and the follower's offset at 110 mV.
- The pair at a quarter of its width, same W/L (1.04/0.13 um halves), took
  the corner to 12.3 Hz (low range) and 19.5 Hz (high range), with a
  follower offset of 97 mV, at four times the pair's mismatch.

The settled operating point of the follower at fast in the low range gives
the bulk node wp's currents and conductances by device (the kit's PSP
junction terms of each device, printed with ngspice's show command on the
divider testbench, schematic). Positive currents flow into wp.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device on wp
     - Current, pA
     - Conductance, pS
     - With the 2 um compensation
   * - XM1a, XM1b source edge (forward by 50 mV), each
     - +0.73
     - 20.2
     - 11.3 pS (5 mV)
   * - XM1a, XM1b drain edge (reverse by 0.23 V), each
     - -1.91
     - 6.5
     - 6.5 pS
   * - XM11a, XM11b source and drain edges, each
     - +0.73
     - 20.2
     - 11.2 pS
   * - three pseudo-resistor pairs
     - +1.31
     - 41.4
     - 52.7 pS at zero current
   * - two well diodes
     - -0.13
     - 0.004
     - 0.004 pS

Nearly all of each pair device's junction current is the gate-edge
component (ijsgat, ijdgat); the bottom and STI parts and the well diode are
a thousand times smaller. The node holds about 135 pS, 34 Hz on 0.64 pF.
The compensation removes the forward bias on the sources but leaves 111 pS:
the pseudo-resistor pairs alone hold 17.6 pS each at zero current at 70 C,
and the gate edges about 1.4 pS per um at zero bias. A corner under f0/30
(3.3 Hz, 13 pS) needs both about nine times smaller: a thick-oxide
pseudo-resistor could serve the first, while no pair of the needed W/L and
area has a ninth of the edge, and a larger node capacitance costs C1, C2
and gm in proportion (review B3), past the power budget. The fast corner's
low range stays open with this analysis.

24. Wiring on the bulk nodes
============================

The first drawing of mi_ota routed wp and wn side by side and along the port
trunk: the extraction gave 78.7 fF between them and 22 fF to 42 fF from
each to the supplies, against 162 fF for one input capacitor. The OTA's gm
at tt fell from 9.2 nS to 6.3 nS (ota testbench, extracted) and the filter's
f0 to about 73 Hz. The layout was redrawn as two mirrored halves, each input
capacitor with its pseudo-resistor pair beside it and the common-centroid
group between the two capacitor rows. The extraction now gives 21.2 fF on
wp and 21.4 fF on wn, 0.22 fF between them, and every mirrored pair of nets
within 0.5 fF. Most of what is left belongs to the capacitor top plates and
the pseudo-resistor gates themselves. The OTA then reads 8.57 nS at Iset
and a gm ratio of 10.08 at tt (ota testbench, extracted).

25. Headroom at the slow corner, high range
===========================================

With the present sizes the ota testbench at slow reads a least drain-source
margin of -71 mV above 4 UT at 10 Iset, on XM5c, whose source x5 the
booster XMa5 holds at the NMOS diode voltage (0.2 V) while the PMOS mirror
leaves d5 near 0.2 V. Five variants were run (ota testbench at slow; the
response testbench where named).

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Variant
     - Margin at 10 Iset
     - Other effect
   * - XM9, XM10 at 20/2 um
     - -55 mV
     - slow response passes (below); tt match error 9.8 % unsettled
   * - and boosters XMa5, XMa6 at half the density
     - -21 mV
     - low-range margin falls to +11 mV
   * - and NMOS diodes and copies at W/L 2
     - -1 mV
     - tt f0 about 65 Hz: the copies leave saturation at Iset
   * - and boosters at a quarter of the density
     - +19 mV
     - slow match error 6.6 %, ratio 10.09; tt f0 about 40 Hz
   * - NMOS at W/L 4, boosters at the copies' density, XM9c, XM10c at 0.5 um
     - +0.2 mV
     - tt gm ratio 16.4, f0 about 65 Hz

The margin is bought only by holding the copies' drains below the diode
voltage, which at Iset and at tt or fast leaves them below saturation and
halves gm. An lv NMOS diode spans 0.025 V (fast, Iset, W/L 1) to 0.22 V
(slow, 10 Iset), so no booster that copies a gate voltage serves both ends,
and a cascoded diode needs 8 UT above ground at slow, more than the 0.2 V that
the PMOS mirror leaves at 0.6 V. The 4 UT margin stays open at slow in the
high range with these attempts.

26. Static gain of the follower, settled
========================================

Read from settled states at +50 mV and -50 mV (follower_dc testbench,
schematic), the follower's static gain error is -13.6 % at tt and -51.8 % at
slow, where the 3 s hold of note 19 read +6.9 % and +5.1 %: that hold was
under one time constant at slow (29 s there), as the review's case B6 had
shown. Below the divider corner each bulk node is the mean of its inputs
only while its pseudo-resistors stay linear; the feedback side wn spans
75 mV between its inputs at +-50 mV. Three back-to-back pairs in series,
each device three times as wide (0.45/10 um), were run again on the settled
testbench: Newton found no operating point at the settled state, because
the four inner nodes of each stack are TOhm nodes as well, and the settling
of the follower took minutes where the single pair takes seconds. The row
stays open.

27. Second-order products on the tone grid
==========================================

With the extracted MI-OTA in every instance, the response testbench at tt
read a low-range match error of 11.9 % against the 10 % of the typical row,
worst on AP at the 8 Hz to 16 Hz tones, where LP's gain ran 0.926, 0.933,
0.979 and 0.943 from tone to tone (response testbench, extracted). The
settled state (quiet inputs) holds LP 52 mV above VCM, and with the tones on
LP moved by about 12 mV over each 0.25 s window: the pseudo-resistors, off
their zero-bias point, rectify. The tones were every multiple of 4 Hz that
the list held, so each product of two tones at their difference or sum fell
on another tone, most at the lowest, where a bulk node passes them with the
least loss. A fit of every 4 Hz multiple to the record showed 0.05 mV to
0.1 mV at the multiples that carry no tone, against 5 mV to 6 mV per tone.

The tones are now odd multiples of a 2 Hz base (2 Hz to 398 Hz in the low
range, 0.5 s window), so that no second-order product lands on a tone, and
the record runs 0.35 s before the window as before. The same state then
reads 8.3 % (low range, the LP gain smooth from 0.973 to 0.916 between 10 Hz
and 50 Hz) and 7.5 % (high range), with f0 99.3 Hz and 997 Hz and Q 0.684
and 0.700 (response testbench, extracted, tt). What is left is the whole
filter's passband gain of 0.94 to 0.97 (LP, BS and AP) and HP's phase at
2 f0.

28. The settled state at the slow corner
========================================

At slow (ss, 0.6 V, 0 C) the bulk nodes of the whole filter settle with a
time constant of 47 s in the low range and 20 s in the high range. Settled
for 294 s and 120 s (6.2 and 6.0 time constants, bulk drift 0.08 mV over
the last fifth; response testbench at 20 ms steps, extracted), the filter
sits far from VCM: in the low range LP at -173 mV, BP at -168 mV, HP at
-24 mV and BS at -139 mV, and the response reads f0 145 Hz, Q 0.58 and a
match error of 107 % (high range 1109 Hz, Q 0.52, 113 %). From power-up the
same corner works for the first second: the distortion testbench reads LP
1.9 mV below VCM and 0.27 % THD in the low range 0.4 s after power-up
(offset run, nominal sample). After 40 s of settling LP had reached 242 mV
below VCM in the low range.

The cause is the DC path of the integrators. Below the divider corner each
bulk node follows its inputs only through the back-to-back pseudo-resistors,
whose conductance falls steeply once a few UT lie across them. gm1's bulk
nodes settle 3.6 mV apart (wp1 0.2635 V, wn1 0.2671 V) and gm2's 2.1 mV
apart; to balance them through the one pseudo-resistor from BP, BP has to
move far enough to drive that pair into its flat region (its inner node
sits at 0.19 V against 0.28 V in the other pairs), and the loop settles
there. The nodes hold 14 fS at slow, so the currents that set this state
are below 1 fA, far under ngspice's abstol (1 pA) and chgtol (10 fC): the
state is stationary in the transient, and the operating point solved with
the bulk nodes held there reproduces it with hold currents under 1 fA, but
it is not shown to be independent of the simulator's tolerances. Settling
at 5 ms steps, which the small-signal testbenches use, would take an
estimated 18 minutes for the response testbench alone, so the response
testbench settles for at most 40 s (benches/settle.py) and prints how many
time constants it had; at slow it then reads the LP phase through -90
degrees at 239 Hz and no Q or match error (sign-off run, extracted).

A fix needs either a smaller bulk-referred offset in the integrators, whose
NMOS copies work without their 4 UT margin at slow (note 25), or
pseudo-resistors whose linear range covers the offset, such as several
pairs in series (note 26 shows what that costs the operating points). Neither
was done; the slow rows stay open with this analysis.

29. Offset and distortion under mismatch at slow
================================================

``make offset-run`` ran the distortion testbench at slow with VCM at
0.325 V for 30 mismatch seeds (extracted MI-OTA, 2026-12-24). Sample 2
stopped with 'timestep too small' in the well diode of wp1 at 5.4 ms, where
the supply ramp ends; the distortion testbench has no second try at a
smaller step, unlike the settled testbenches' power-up. The other 29 give,
0.4 s (low range) and 40 ms (high range) after power-up:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Mean
     - Sigma
     - Range
   * - LP DC from VCM, low range
     - -6.0 mV
     - 103 mV
     - -196 mV to +177 mV
   * - AP DC from VCM, low range
     - -2.5 mV
     - 104 mV
     - -227 mV to +183 mV
   * - LP DC from VCM, high range
     - -10.7 mV
     - 87 mV
     - -162 mV to +153 mV
   * - THD at 100 mVpp, low range
     - 4.3 %
     - 5.8 %
     - 0.17 % to 16.7 %
   * - THD at 100 mVpp, high range
     - 3.1 %
     - 4.6 %
     - 0.02 % to 14.7 %

The nominal sample reads LP 1.9 mV and 15.9 mV below VCM and 0.27 % and
0.16 % THD. The LP offset's 3 sigma is 309 mV against the aim of 100 mV
(row lp_offset_mismatch), and 17 of 29 samples pass 1 % THD in one range
or both (14 in the low range, 12 in the high); THD follows the offset
(correlation 0.86 between the size of LP's DC offset and low-range THD). If gm6 and gm3 alone
set LP's DC, each counting about 3.3 times from its bulk node, 103 mV at LP
is about 22 mV sigma per OTA at the bulk node (arithmetic, not a run),
above the 16 mV that the change review estimated with the copies setting
most of it (V4). The areas of note 22 did not reach the offset budget; the
next step is series NMOS copies, not done.

30. Figures from a failing sample
=================================

In the sign-off run of 2026-12-24 (extracted), 17 of the 30 mismatch
samples of the response testbench gave no f0 ratio: the testbench stopped
at the first figure it could not read, most often because f0 lay where
f0/10 or 2 f0 fell outside the tones, or because the biquad fit did not
converge. The post-processing now prints f0 from the LP phase at -90
degrees, or from one biquad fitted over every tone where the phase never
gets there, and leaves out only the Q and match error that it cannot read,
saying why; the rows that read those then fail as not measured. On the same
records 25 of 30 samples give a ratio, from 2.57 to 22.5. Sample 2 timed
out; in two the fit puts f0 outside the tones and in two it does not
converge, which gives no f0.

31. Testbench failures of the settled runs
==========================================

Three failures of benches/settle.py came up in the runs of notes 27 to 30.

- At slow, the probe's operating point 20 s into settling (response
  testbench, extracted) fell back to a transient operating point in all 13
  of its analyses, which the testbench rejects. Newton stopped at its
  default 100 iterations; with itl1 = 1000 it converged without gmin or
  source stepping (a copy of the probe deck run by hand), and the probe now
  runs with itl1 = 1000 at unchanged tolerances.
- Settling the response testbench at 20 ms steps, tried to reach five time
  constants at slow, stalled for over ten minutes at tt and fast, so the
  steps stay at 5 ms and the response record settles for at most 40 s
  (note 28).
- At fast the 5 ms settling stalls as well: in the sign-off run the
  response, supply and stability testbenches at fast ended at their
  20-minute time-out in the high range's settling, as did stability and
  dynamic_range at slow, and their rows have no value there. The cause at
  fast was not found; the low range sits railed (LP 229 mV above VCM)
  while it settles. Not fixed. The dynamic_range testbench at fast settles
  and then finds THD already 10.8 % at its lowest level (clean-clone CI
  run), so it gives no dynamic range.

32. gmin at the slow corner
===========================

ngspice places gmin across every junction. The settled bulk nodes at slow
hold about 50 fS (below), so the 1e-15 S of gmin that the sign-off
configuration set was a sizable part of each node's conductance. The
divider testbench at slow (drawn MI-OTA, extracted) gave, in the sign-off
run of 2026-12-24 for 1e-15 S and in single runs of the same day on copies
of the tree that differed only in gmin for the others:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, low range unless named
     - gmin 1e-15 S
     - 1e-17 S
     - 1e-18 S
   * - wp from the mean of its inputs
     - -33.2 mV
     - -20.09 mV
     - -20.09 mV
   * - wn from the mean of its inputs
     - -12.0 mV
     - -84.38 mV
     - -84.36 mV
   * - follower output from VCM
     - -63.2 mV
     - +182.89 mV
     - +182.85 mV
   * - follower output from VCM, high range
     - -81.0 mV
     - -80.70 mV
     - -80.66 mV
   * - corner on wp
     - 0.029 Hz
     - 0.0250 Hz
     - 0.0250 Hz

The settled state moved by a quarter of a volt between 1e-15 S and
1e-17 S and by 0.04 mV between 1e-17 S and 1e-18 S, so both configurations
now set gmin = 1e-17 S; the drawn MI-OTA's own row still holds there, the
follower's phase margin at slow being 114 degrees and 147 degrees in the two
ranges (follower testbench of signoff/mi_ota.toml, single run). At tt the
response testbench reads the same filter
as before within its scatter (f0 99.2 Hz and 996 Hz, Q 0.693 and 0.700,
match error 7.6 %, single run at tt with gmin 1e-17 S, extracted). The
divider testbench's own operating point at gmin 1e-16 S was dropped: it
ran with the bulk nodes held at their settled voltages, so it could not
show their dependence on gmin. At slow with 1e-17 S the response
testbench now stops at its first probe, 20 s into settling: the admittance
of wn3 (inside the HP summer gm3's feedback) at 1 mHz has a negative imaginary part, so
the bench reads no time constant there and fails (single run at slow,
extracted).

33. What sets the bulk nodes' DC
================================

The divider testbench's settled follower (schematic, gmin 1e-17 S, low
range) gives the small-signal conductance into wp by device, read with
ngspice's show command at the held operating point. For a pseudo-resistor
it is the conductance of its half on wp, in series with a like half on the
input; for the pair it is the source and drain junctions' conductance,
which leads to s1, mid and d1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - On wp
     - slow
     - tt
     - fast (note 23)
   * - XM1a, XM1b: source edge, each (forward by)
     - 9.7 fS (50 mV)
     - 224 fS (37 mV)
     - 20.2 pS (50 mV)
   * - XM1a, XM1b: drain edge, each
     - 2.6 fS
     - 80 fS
     - 6.5 pS
   * - XM11a, XM11b: both edges, each
     - 9.7 fS
     - 222 fS
     - 20.2 pS
   * - three pseudo-resistors, halves on wp
     - 13.1 fS
     - 718 fS
     - 41.4 pS (whole pairs)
   * - pair junctions together
     - 44.0 fS
     - 1052 fS
     - 94 pS

Each pseudo-resistor is two such halves in series, so the three together
hold about 6.5 fS at slow against the pair's 44 fS, and 360 fS against
1052 fS at tt. The bulk node's DC therefore follows the pair's own source,
mid and drain nodes through their junctions more than it follows the
inputs through the pseudo-resistors: the DC weight of the inputs is about
13 % at slow, 25 % at tt and 30 % at fast, where the divider's ratio would
be 100 %. This is the common cause of the follower's static gain error
(-16 % at tt, -71 % at slow in the sign-off run, extracted), of the slow filter's settled offsets (note
28, whose reading of saturated pseudo-resistors this replaces) and of the
divider corner, which the junctions set at every corner. Three attempts on
the pseudo-resistors were run at slow, tt and fast (divider testbench,
schematic, gmin 1e-17 S, single runs of 2026-12-24 on copies of the cell):

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Variant
     - slow: corner; output, low / high
     - tt: corner; output, low / high
     - fast: corner; output, low
   * - present cell
     - 0.028 Hz; -15 / -79 mV
     - 0.47 Hz; +9.4 / +1.0 mV
     - 40.9 Hz; +159 mV
   * - pseudo-resistor wells on VCM, not VDD
     - 0.026 Hz; -12 / -78 mV
     - 0.97 Hz; +2.2 / +0.1 mV
     - 87.0 Hz; +78 mV
   * - pseudo-resistors 0.15/2.5 um, not 0.15/10 um
     - 0.035 Hz; -10 / -79 mV
     - 0.72 Hz; -7.0 / +0.3 mV
     - 67.1 Hz; +97 mV
   * - thick-oxide pseudo-resistors (sg13_hv_pmos 0.3/10 um)
     - 0.027 Hz; -32 / -80 mV, time constant 293 s
     - stopped: wp reads a negative capacitance
     - stopped: wp holds 103 pS, its capacitance reads negative

Lifting the pseudo-resistors' body bias or their W/L by four raised their
conductance at tt and fast, where it costs the corner, but moved the slow
corner by a quarter at most and the slow high range's output not at all.
The thick-oxide pair takes them out of the DC path: at slow the low range
then settles with a 293 s time constant and the follower's output sits
32 mV and 80 mV below VCM, at tt the bench stops because wp's admittance at 1 mHz no longer
reads as a capacitance, and at fast the junctions alone leave 103 pS on
wp, a corner near 25 Hz; this is the fast corner's third recorded attempt
after the two of note 23. For the inputs to set the bulk node within the
2 % of the follower's static gain row, the pseudo-resistors would need
about fifty times the pair's junction conductance at every corner, about
50 pS at tt, a corner near 13 Hz on the present 0.64 pF, above f0/30. The
pair's source edges are forward-biased because the bank holds vbg near
ground at slow (38 mV) and the pair still needs 0.29 V of source-gate
voltage. A lower junction conductance needs a pair whose sources sit at or
below its well, or a larger bulk-node capacitance with stronger
pseudo-resistors, and either changes C1, C2 and the power; neither was
done, and the slow and fast rows stay open with this analysis.

34. Mismatch samples with f0 above the tones, and the cost of settling
======================================================================

Of the 30 mismatch samples of the response testbench in the sign-off run
of 2026-12-24 (gmin 1e-15 S, read as note 30 gives), one timed out and four
gave no f0: in two the LP phase did
not reach -90 degrees by the last tone (398 Hz in the low range) and the
biquad fitted over every tone put f0 above it, and in two that fit did not
converge. The tones now run on to 998 Hz (odd multiples 249, 311, 399 and
499 of the 2 Hz base were added; ten times that in the high range), so
that an f0 up to about five times the nominal still has its -90 degree
crossing in the record, and up to 499 Hz its window to 2 f0. At tt the
nominal filter then reads f0 99.2 Hz and 996 Hz, Q 0.674 and 0.699 and a
match error of 7.7 % and 7.6 % (single run at tt, extracted, gmin 1e-17 S),
against 99.2 Hz, 996 Hz, 0.693, 0.700, 7.4 % and 7.6 % with the shorter
list. The added tones lie outside the window of a nominal f0; the low
range's Q moved with the record of 22 tones of 3 mV in place of 18, which
was not taken apart further.

The response testbench sets most of CI's time: each mismatch sample takes
10 to 17 minutes, most of it settling the high range. An ngspice profile
of one such settling (rusage, 20 s at 5 ms steps, a sample of the earlier
sign-off run) counted 6567 time points, 813 of them rejected, and 15.6
Newton iterations a point, where the low range needs 6.7; evaluating the
PSP devices takes nine tenths of the time. From the same state, 2 s with
trapezoidal integration took 3036 iterations against 12964 with Gear, but
ended with AP 86 mV and LP 38 mV away from Gear's end state on that
railed sample, so Gear stays and the time with it.

35. The first settling run
==========================

Every settled testbench began with a 20 s settling run and read the bulk
nodes' time constants only after it. At fast, where they are 14 ms to
28 ms, that run was 1400 time constants long, and in the clean-clone CI
run of 2026-12-24 it took 18 minutes of the supply testbench's low range;
the response, supply, stability and dynamic_range testbenches at fast ended
at their 20-minute time-out while settling (note 31). The first run is now
0.5 s, after which the probe reads the time constants and the settling is
extended by five of them as before. In single runs at fast on a copy of
the tree with that change (extracted, gmin 1e-17 S, 2026-12-24), supply
finished in about 1.5 minutes and response in about 7.5, and both give
figures: PSR -1.0 dB and 8.1 dB, f0 269 Hz and 963 Hz (ratio 3.58), Q
0.707 and 0.685, match error 99.5 % and 18.3 %, with LP 229 mV above VCM in
the low range. The stability testbench then stops because the low range's
follower loop gain never reaches unity (note 23), and the dynamic_range
testbench because THD is already 10.3 % at its lowest level; both now
fail within minutes instead of at the time-out. At tt the first run's
state is extended by five measured time constants (about 19 s) in the
same way, so the tt testbenches settle for about as long as before.

36. Testbench time-outs after the changes of notes 32 to 35
===========================================================

The clean-clone CI run of commit 12fd663 (2026-12-24, gmin 1e-17 S, the
0.5 s first settling run and the longer tone list) exited with 0 after
106 minutes: SIGNOFF PASS for mi_ota and SIGNOFF OPEN for smiquad. Against
the CI run of 4f701d1 it gained and lost:

- Gained: every testbench at fast now finishes and either gives figures
  (response, supply, ota, divider, follower_dc) or stops for a stated
  cause within minutes (stability, dynamic_range); the slow testbenches
  that settle the whole filter stop at their first probe (note 32) instead
  of at their time-out.
- Lost: 20 of the 30 response mismatch samples ended at the testbench's
  20-minute time-out, against one before, all but one while settling the
  high range; only 10 give an f0 ratio (3.09 to 17.8). One supply mismatch
  sample (8) timed out as well. The response testbench took 26756 s of
  run time over its 33 runs, against 21235 s before. Which change slowed
  the mismatch samples was not taken apart: 2 s of high-range settling
  from one sample's state settled at 1e-15 S (note 34's profile) took 2458
  Newton iterations at 1e-17 S against 12964 at 1e-15 S, so gmin alone is
  not shown to be the cause. A CI run of commit e93b045, which had only
  the gmin change, was stopped after 65 minutes to make room for this
  one; 43 minutes in, 4 of the 17 samples it had started had finished.
- The follower_dc testbench at tt read a static gain error of +176.8 %
  with a -54 mV offset, where the sign-off run at gmin 1e-15 S and the
  20 s first run read -16.4 %: the two settled states at +50 mV and -50 mV
  fell on different sides. This fits note 33 (the bulk nodes' DC is set by
  the pair's junctions, not by the inputs) but was not taken apart.

The time-out of the response testbench stays at 20 minutes, so the
f0_ratio_mismatch row now has fewer figures than before; a longer time-out
would lengthen a CI run that is already 106 minutes against the aim of 30.

37. Newton iterations in the settling runs
==========================================

The mismatch samples that ended at the time-out in note 36 spent their time
in Newton iterations, not in time points. From the first settling state of
sample 29 (high range, CI run of 12fd663), 3 s of settling at 5 ms steps
took 8.6 iterations a point, 43 rejected points and 30 s at the
configuration's relative tolerance of 1e-4, and 2.2 iterations a point,
one rejected point and 11.5 s at ngspice's default of 1e-3. The settling
runs now use 1e-3, and the probes, the records and every analysis of a
testbench keep 1e-4. From the same first settling state of the nominal tt
high range, 19.4 s of settling at both tolerances ended with every bulk
node within 0.03 mV and the outputs within 2.5 mV of each other. On sample
29, which rails, the two runs ended 14 mV apart on the bulk nodes after
39.5 s, because that state still drifts. With this change (single runs,
extracted, gmin 1e-17 S, 2026-12-24) the response testbench at tt took 6.4
minutes instead of 8 and read f0 99.21 Hz and 995.6 Hz, Q 0.671 and 0.700
and a match error of 7.58 %, against 99.21 Hz, 995.6 Hz, 0.674, 0.700 and
7.58 % in the CI run, and response samples 2, 5 and 29, which had ended at
the time-out there, finished in 12, 8 and 7 minutes (f0 ratios 12.0, 12.8
and 28.4).

The tolerance does not help everywhere. Supply sample 8 settles within 2 s
into a state with LP 172 mV and AP 218 mV above VCM and holds it, and one
26.7 s run took 12 minutes at either tolerance. From that state, 3 s took
20 iterations a point and 95 s at 5 ms steps and 1e-3, 56 s at 2 ms and
29 s at 1 ms. Which states are hard follows no rule that was found:

- Pieces of 5 s with a 1 ms cap after a costly piece: an aborted
  clean-clone CI run of commit 60807ff (2026-12-25) logged every piece of
  22 response runs. Most pieces took 2 iterations a point at 5 ms, one in
  eight took 4 to 18, and the nominal tt high range took 10 even at 1 ms
  and ended at the 20-minute time-out, while one run of it had settled in
  48 s. Each piece also costs a start of ngspice, about 3 s on one OTA, so
  that the drawn follower at slow, which settles for about 190 s a range,
  took over 10 minutes in 5 s pieces against under 2 minutes before; an
  earlier CI run of commit 4833039 was stopped for it.
- KLU in place of ngspice's default Sparse 1.3 solver: from the state of
  supply sample 8, 3 s took 1587 iterations against 27755 (both at 1e-3),
  and a run of that sample on KLU settled its low range in 3 minutes but
  was still settling the high range after 6 minutes when it was stopped.
  From the tt low range's first settling state, 18.7 s had not finished
  after 10 minutes on KLU at 1e-4 or after 2 minutes at 1e-3 (both runs
  stopped), against 30 s on Sparse at 1e-3, and with KLU for every
  analysis the probe's operating point fell to gmin and source stepping.
  ngspice also runs no noise analysis on KLU.

Both were taken back. The settling runs stay single runs on Sparse at 1e-3,
and the response and supply testbenches get 30 minutes instead of 20, so
that a sample that passes through such a state still gives its figures.

The low range's Q is not settled to better than about 3 % by the record's
time step. The same settled tt state read Q 0.694, 0.671 and 0.694 and a
match error of 7.46 %, 7.56 % and 8.48 % at steps of 25 us, 50 us and
100 us. The record stays at 50 us. A lead-in of 0.1 s instead of 0.35 s
moved the low range's Q to 0.679 and the match error to 8.04 %, so the low
range keeps 0.35 s, while in the high range 10 ms instead of 35 ms moved f0
by 0.01 % and Q by 0.1 %, and the high range's record is now 60 ms.

38. Fewer fingers, to cut simulation time
=========================================

Extraction gives one device a finger, 80 in each MI-OTA, and the PSP
devices set the simulation time of the whole filter (note 34). With every
device of a copy of the layout drawn as one finger (42 devices), 0.3 s of
the high range of response mismatch sample 29 ran in 64 s against 131 s
(single ngspice runs on the two extracted netlists, 2026-12-24).
Ratioed copies need the diode's finger width (note 12), so only the
cascodes (XM13c, XM7c, XM8c, XM10c, XM9c) and the output mirror (XM10,
XM9) were redrawn as one finger, 57 devices, with n+ tie columns in the
gaps of the PMOS rows to keep LU.a. DRC, LVS and the well-strap fault
passed, but the follower testbench gave no phase margin at slow in either
range, because the loop gain never reached unity (signoff run of that
copy's mi_ota configuration, extracted). In single-device runs of the kit model the
current of one lv PMOS finger (tt, VSG 0.35 V, L 1 um) peaks at 1.20 uA near
15 um of width and falls to 0.05 uA at 40 um and 0.027 uA at 50 um; at
slow one 40 um finger carries 0.67 nA against 84 nA as four 10 um fingers.
The fingers stay at 10 um or less, and the layout is unchanged.

39. Dynamic range, third attempt
================================

Note 15 put the LP noise in the flicker noise of the input pair, the PMOS
mirror, the NMOS diodes and the pair's sources, about equally, and asked for
about 2.3 times their area. On a copy of the schematic, W and L of the pair
and degeneration devices, the sources with their diode and copies (XM13,
XM7, XM8, XM16, XM17), the NMOS mirror with its density devices and the
PMOS output mirror (XM10, XM9) were scaled by 1.5, which keeps every ratio
and finger-width match and gives 2.25 times the area. The dynamic_range
testbench at tt (schematic, 2026-12-24) read 1.39 mVrms of LP noise from
1 Hz to 200 Hz and 38.4 dB, against 1.81 mVrms and 36.5 dB for the cell as
drawn, with the 1 % THD point at 344 mVpp against 359 mVpp. The noise fell
by 2.3 dB where the area alone would give 3.5 dB. The change was not kept:
it misses 40 dB, it would need the layout drawn again, and the larger
pair's junctions add to the leakage that sets the bulk nodes (note 33).
The other rows were not run on it. With note 15's two changes this is
the third recorded attempt on dr_low, which stays open at 35.6 dB
(extracted).

40. Offset under mismatch with the larger devices of note 39
============================================================

The copy of note 39 (W and L of the pair, sources, NMOS and PMOS mirrors
scaled by 1.5) was also run through the distortion testbench at slow over
the 10 mismatch samples of the lp_offset_mismatch and thd_mismatch rows,
beside the cell as drawn (both schematic, same seeds, 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, 10 samples at slow
     - As drawn
     - Areas 2.25 times
   * - LP DC from VCM, low range, sigma
     - 91.6 mV
     - 65.4 mV
   * - LP DC, 3 sigma bounds about the mean
     - -312 mV, +238 mV
     - -223 mV, +169 mV
   * - THD at 100 mVpp, low range
     - 0.13 % to 14.2 %
     - 0.16 % to 0.64 %
   * - THD at 100 mVpp, worse range
     - 8 samples over 1 %
     - 6 samples over 1 %, up to 14.4 % (high range)

The offset fell by 1.40 times, close to the square root of the area ratio,
so the 100 mV bound (about 33 mV sigma) would take some nine times the
present area of every device that sets it. With note 22's mirror and source
areas this is the second recorded attempt on B4. It was not kept, for the
reasons of note 39.

41. Mismatch samples in the CI run of the settling tolerance
============================================================

The clean-clone CI run of commit cabb79c (2026-12-25, extracted MI-OTA,
settling at a relative tolerance of 1e-3, 30-minute bound) gave an f0 ratio for 25 of the
30 response mismatch samples, from 2.02 to 28.6, against 10 of 30 in the CI
run of 12fd663. The 25 took 7.6 to 25.9 minutes each (median 13.1). Four
ended at the 30-minute bound while settling the high range (samples 8, 20,
24 and 26). Sample 14 wrote nothing after its first probe, 25 s into the
run, and held its place until the bound (the next sample started 30
minutes after it); its command log is empty because the testbench's output
is buffered, and the cause was not found. Of the 10
supply samples, 8 give both PSR figures (-7.6 dB to 36.1 dB in the low
range, -8.8 dB to 30.2 dB in the high). Sample 8 ended at the bound while
settling, as it did in the CI run of 12fd663, and sample 5 stopped because
ngspice wrote the last point of a settling record (31.7014 s, the end of
the run) twice. The reader of the record rejects a time scale that does
not increase, so that sample gives no figure; a record that ends on a
repeated point is not yet accepted.

The nominal figures did not move: at tt f0 99.21 Hz and 995.7 Hz, Q 0.671
and 0.701, match error 7.59 %, supply rejection 9.3 dB and 11.4 dB, and at
fast the same figures as in the CI run of 12fd663 within their last digit.

42. Sizing the compensated divider
==================================

The pseudo-resistors became stacks of three back-to-back pairs in series
(plan, section 9), sized with the divider testbench, whose weight cell gives
each input's DC weight (0.1 mHz) over its in-band weight (10 kHz). The runs
below are single runs of 2026-12-25 on the schematic; the ratio is that of
in1p, low range over high range, and every other input lay within 0.01 of
it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Stack device
     - slow
     - tt
     - fast
     - bulk time constant, slow / tt / fast
   * - 2.2/1.2 um, wells at VDD
     - 0.994 / 0.876
     - 0.909 / 0.855
     - 0.774 / 0.716
     - 1.54 s / 50 ms / 1.08 ms
   * - 4.4/1.2 um, wells at VDD
     - 0.942 / 0.942
     - 0.936 / 0.906
     - 0.787 / 0.755
     - 0.75 s / 29 ms / 0.63 ms
   * - 4.4/0.5 um, wells at VDD
     - 1.031 / 0.989
     - 1.012 / 0.989
     - 0.963 / 0.935
     - 0.44 s / 15 ms / 0.34 ms
   * - 1.5/1.8 um, each pair in a well of its own
     - 1.102 / 1.078
     - 1.092 / 1.070
     - 1.083 / 1.045
     - 0.43 s / 15 ms / 0.38 ms

Doubling the width at 1.2 um barely moved the fast corner, because the
stack's own gate-edge junctions leak from its VDD well into every node of
the stack. A stack alone (kit models, three pairs of 4.4/0.5 um, both ends
at VDD/2, single ngspice runs) passes 418 pS, 11.5 pS and 0.43 pS at fast,
tt and slow, and takes 15.7 pA, 0.18 pA and 5.6 fA from its well into each
end. The leakage grows with the width and not with the length, so the
current over the conductance, about 38 mV, 16 mV and 13 mV of common shift
on every bulk node, falls with the length alone.

The wells at VDD failed on distortion. With the 4.4/0.5 um stacks the
distortion testbench read 3.86 % and 0.52 % THD at tt and 5.82 % and
5.96 % at fast (low and high range, schematic), against 0.49 % at tt for
the single pair. Each device's conductance follows its source-to-well
voltage, so where the path is resistive the stack carries a second-order
term. With each pair in an n-well tied to its common drain (r1p_1, r1p_3,
r1p_5 and so on) the body effect and the leakage into the stack are gone,
the device is stronger by the missing back bias, and 1.5/1.8 um gives
the weights of the last row with 2.7 um2 a device (1.4 % of stack
conductance, 1 sigma, at fast). THD then reads 0.23 % and 0.14 % at tt and
1.27 % and 0.13 % at fast; the fast low range carries the follower's 66 mV
offset of D6 (divider testbench, offset_low_mv).

One OTA's supply rejection was read for the well choice (ota testbench at
tt, schematic): wells at VDD 8.1 dB and 28.8 dB (low and high range), wells
at VCM on a scratch copy with a fourteenth port 8.0 dB and 28.8 dB, and
wells of their own 8.5 dB and 29.2 dB. The wells do not set the OTA's
rejection, which the copies of D6 do, so the wells of their own were kept
for their linearity.

The follower's static gain error at tt read +2.88 % (4.4/1.2 um, VDD
wells), +2.21 % (4.4/0.5 um, VDD wells) and -0.79 % (1.5/1.8 um, wells of
their own); the last reads -12.8 % at slow and -30.1 % at fast (follower_dc
testbench, schematic). These are the three recorded attempts of this design
on follower_static_gain. At slow and fast the error is the OTA's own gain
(gm of 1.5 nS at fast in the low range, D6), which the divider cannot mend.

The wells of the 36 pairs have no diode to the substrate in any simulation,
because Magic extracts none and the wells have no port. A drawn pair-well
is 5.28 um by 2.68 um (15.9 um of perimeter), which at fast leaks about
0.16 pA to the substrate (10 fA per um of perimeter). Half of each stack's
0.48 pA is drawn from its bulk node, which three stacks of about 440 pS
each (a stack of the same W/L alone at fast) turn into a shift of about
-0.5 mV, alike on wp and wn. This estimate is not simulated.

43. Operating point of the probes with the stacks
=================================================

With the pairs in wells of their own, Newton found no operating point in
the follower_dc testbench's probe at tt at a vntol of 100 uV, from the
settled state with every bulk and inner stack node held, at 1000 or 5000
iterations; ngspice's transient fallback then put vi 23.5 mV from its
settled value. At a vntol of 1 mV Newton converged with every node within
0.7 mV of the settled state (single ngspice runs of the probe deck,
schematic), so the probes now run at 1 mV. A transient fallback is accepted only where every
node of the solved point lies within 1 mV of the settled state; in the
divider testbench at slow in the high range one fell 44 mV off on vi at a
vntol of 100 uV and was rejected (schematic). The settling runs also record the drift
of the inner stack nodes, because the probes hold them, and print the
largest. At slow the supply testbench's inner nodes wandered by 2 mV to
3 mV from one settling run to the next over 11 s (gm4's r2n_1, a relative
tolerance of 1e-3, extracted, single run of 2026-12-25), while its bulk nodes had settled, so the testbenches
judge the bulk nodes' drift alone.

44. Testbench time with the compensated divider
===============================================

The bulk time constants fell to 0.43 s at slow, 15 ms at tt and 0.4 ms at
fast (note 42), so every settled testbench now settles in its first 0.5 s
run or one extension, and the run time goes into the probes and the
records. A response run at tt on the extracted cell took 313 s, of which
132 s were the low range's record and 94 s the high range's, and 20 s to
30 s each probe. Four changes took time out without moving a figure by
more than its scatter (single runs, 2026-12-25, schematic unless named):

- The low range's record starts 0.1 s before its 0.5 s base period, not
  0.35 s, because the compensated divider leaves the bulk nodes no drift to
  wait for. At tt f0, Q and the match error read 101.96 Hz, 0.6877 and
  6.50 % against 101.97 Hz, 0.6886 and 6.49 %, and at slow 106.5 Hz, 0.6884
  and 9.47 % against 106.49 Hz, 0.6874 and 9.47 %.
- The low range's record steps at 100 us instead of 50 us (ten steps a
  period of its highest tone). Together with the shorter lead-in, at tt
  f0, Q and the match error read 101.75 Hz, 0.6918 and 6.65 %, and at slow
  106.5 Hz, 0.6905 and 9.47 %. The record took 27 s instead of 97 s at tt.
  A relative tolerance of 1e-3 in the record saved 14 s and was not kept.
- An AC testbench makes its own analyses in the probe that finds the state
  settled, instead of in one more run with the same probe. The supply
  testbench at tt took 80 s instead of 136 s with the same figures
  (24.42 dB and 24.76 dB).
- The dynamic_range testbench's transients start from the state that its
  noise run settled, and run four periods of 10 Hz instead of eight from
  power-up. At tt (extracted) it took 252 s instead of 551 s and read
  35.0 dB against 35.1 dB.
- The high range's record also steps at ten steps a period of its highest
  tone (10 us). At tt (extracted) f0 and Q read 1013.6 Hz and 0.6976
  against 1014.7 Hz and 0.6979.
- A transient testbench (the response record) needs from its probe only
  the time constants. Where every bulk and inner stack node of the
  settling record stays within 0.5 mV over its last half, the record
  bounds each node's time constant by its length over five and the probe
  is left out; this holds at tt and fast, and at slow the probe still
  runs. With a first settling run of 0.25 s instead of 0.5 s the
  response testbench at tt (extracted) read f0 ratio 10.36 and Q 0.7029,
  against 10.37 and 0.7038.
- The stability testbench sweeps from 10 mHz to 1 MHz instead of 1 mHz to
  10 MHz; the highest unity-gain frequency is 50 f0, and at tt the margins
  read 85.6 and 64.0 degrees as before.

The first version of the dynamic_range transients from the settled state
stopped at once with 'timestep too small' in the kit's well diode, because
they took the fixture with its VCM and supply ramps from zero while the
settled state had both at full value; they now take the fixture without
its ramps, as the settling runs do.

Two cuts were tried and taken back. The distortion testbench at 100 us and
10 us steps stopped in the kit's well diode during its power-up ramp at
tt, and the dynamic_range transients at 100 us read 0.31 % THD at 80 mVpk
where 50 us read 0.24 %.

Inside a feedback loop the probe's admittance reads a negative
capacitance on most of the filter's bulk nodes, so their time constant
comes from the settling record. Those records carry 7.5 uV (tt) to 270 uV
(slow) of simulator noise, peak to peak, from the settling runs' relative
tolerance of 1e-3, so a record whose last half stays within 0.5 mV, half
the drift that the testbenches accept, counts as settled and gives the
record's length over five as its time constant. This bound is printed as
the slowest node's time constant where it is the largest (0.1 s after a
first run of 0.5 s).

45. The HP summer's return ratio at DC
======================================

With the compensated divider the stability testbench stopped at tt: gm3's
return ratio started at 180 degrees with a magnitude of 4970 at 1 mHz,
which the phase-margin reader refuses as positive feedback. An AC run of
the probe deck with gm3's output driven (schematic, tt, low range) showed
why. LP reaches gm3's bulk node wn3 through its pseudo-resistor stack and
wn3 reaches BP through another, so at DC BP follows LP through gm3's own
bulk node (BP moved -0.21 mV for -12.5 mV at LP). Through gm1 that is a
positive loop of more than unity gain, so the network without gm3 is
unstable at DC and gm3's return ratio starts at 180 degrees while the
filter, which gm3 closes, is stable. The settled transients of every
corner show that stability, and the response testbench matches the ideal
biquad. The reader now takes gm3's margin at its crossing without the DC
sign check; the follower, the other summers and the filter loop keep it.
At tt the summers' least margin is 85.6 degrees and the filter loop's
64.1 degrees, and at slow 85.8 and 64.2 degrees (schematic).

46. Repairs of the settled testbenches
======================================

Four repairs of the testbenches' own code came with the compensated
divider, each with unit tests on known answers and garbled inputs.

- A wrdata table whose last row repeats the time of the row before (the
  supply sample of design note 41) is read as one point, the last row
  kept; a repeat anywhere else is still refused.
- Where a bulk node's admittance reads a negative capacitance inside a
  feedback loop, its time constant comes from the settling record: an
  exponential fitted to the record's last half, or the record's length
  over five where that half stays within 0.5 mV (design note 44).
- Every command testbench writes its output line by line, names each
  ngspice run before it starts, and streams ngspice's output into the
  run's log as it comes, so that a stalled run shows where it stands.
- The biquad fit starts from a grid of f0 over the record's span (48
  points a decade) and of Q from 0.2 to 5, refines its four lowest local
  minima by least squares and keeps the best; where no refinement
  converges it keeps the lowest grid point; on the schematic at fast the
  low range's record had given no match error for that reason (single
  run of 2026-12-25). On a generated record
  with two minima within 0.2 % of each other (tests/cases), the former fit
  landed at 7.4 Hz (509 %) and the new one at 236.1 Hz (591.3 %), and the
  new one gave the same figure within 0.1 % under eight settings of
  OPENBLAS_CORETYPE, OPENBLAS_NUM_THREADS and OMP_NUM_THREADS. The split of
  41.1 % and 99.5 % read from one CI record was not reproduced on this
  machine, where the former fit gave one figure in every setting, so the
  test shows that the new fit does not vary, not that the former one did.

The clean-clone CI run of commit 39288a4 (2026-12-25, a commit of this
circuit in a branch that was not kept) took 38 minutes on 8
cores and summed 266 CPU minutes of testbench time, against 570 in the CI
run of acbd6f4 and the 200 minutes that CI is budgeted. The response
testbench took 132 of them over 34 runs, the supply testbench 43 over 13,
the distortion testbench 41 over 13, stability 26 and dynamic_range 19. A
few mismatch samples set the tail: in response sample 9 and supply sample
9 Newton's operating point in one probe needed gmin stepping on every one
of its analyses, 547 s and 261 s. Run alone, a response run at tt takes
about 170 s; eight at once take about 235 s each. The budget is missed.
Cuts that change what a testbench measures were tried and not kept: a
tone base of 4 Hz shortens the records by 40 % but puts no tone at f0/10,
where the match window starts.

With the first settling run at 0.25 s the follower_dc testbench at slow
read a static gain error of -5.69 % in that CI run, where a sign-off run of
the same cell with 0.5 s read -1.90 %. The bulk nodes pass the settling
checks in both, so the follower's static state at slow is not settled to
the row's 2 % by the testbench's criteria, and the figure stays open.

47. Testbench time inside the budget
====================================

The CI runs of note 46 spent their time in three places: the bulk-node
admittance runs of every probe, the probes at slow that made their
analyses before the state was settled, and the response records. Each
cut below was checked against the same testbench before it (single runs,
extracted, 2026-12-25).

- An ac analysis re-solves the operating point, 2 s to 5 s on the whole
  filter, so the twelve admittance runs of a probe took about 50 s. Where
  the settling record is flat (note 44) its length already bounds every
  time constant, so that probe leaves them out and makes only the deck's
  analyses. The supply testbench at tt took 68 s instead of 80 s and read
  24.67 dB and 24.53 dB as before, and the stability testbench at tt took
  246 s and read the same margins.
- A probe whose record still moves reads its time constants from the
  admittances and makes no analyses; those come in one run from the
  state that passes the checks. At slow, where the first probe is never
  the last, the stability testbench took 452 s instead of 562 s, the
  supply testbench 200 s instead of 321 s (26.7 dB and -4.6 dB as before),
  and the ota testbench read a gm ratio of 9.468.
- The response records start 50 ms (low range) and 5 ms (high range)
  before their base period instead of 100 ms and 10 ms. Cut from the same
  records, the shorter lead-in moved f0, Q and the match error by less than
  0.1 % at tt and 0.6 % at slow.
- The figures read the tones up to 5 f0 instead of 10 f0, which holds the
  match window (to 2 f0) for an f0 up to 2.5 times nominal, and the low
  range's record steps at 200 us instead of 100 us, ten steps a period of
  the 498 Hz tone. From the same settled state at tt it read f0 97.47 Hz, Q
  0.7031 and a match error of 5.69 % against 97.83 Hz, 0.7029 and 5.23 %
  at 100 us with every tone, and 97.81 Hz, 0.7007 and 5.15 % at 50 us; at
  slow 102.52 Hz, 0.6979 and 7.58 % against 102.92 Hz, 0.6963 and 6.86 %.
  The record took 25 s instead of 49 s. The coarser step reads the low
  range's f0 0.4 % low, so the f0 ratio reads 0.4 % high (10.41 against
  10.36 at tt). Trapezoidal integration at 200 us read 97.56 Hz and was
  not taken, because the testbenches keep Gear against the well diode's
  'timestep too small'. The same cut in the high range (20 us) raised its
  match error at tt from 7.47 % to 9.19 %, against the typical row's 10 %,
  and was not kept. Reading only up to 5 f0 moved the figures by less than
  0.2 % on the same records.

The clean-clone CI run of commit 8bccf00 (2026-12-25) with these cuts took
31 minutes on 8 cores and summed 215 CPU minutes, still over the budget.
One mismatch sample (9) took 803 s in the response testbench and 796 s in
the supply testbench, and the stability testbench at slow 674 s. Three
more changes followed.

- Sample 9's settling record was flat on every bulk node, but one inner
  stack node wandered 0.55 mV, so it went to a probe whose operating
  points fell to gmin stepping, 40 s each. The flat test now reads the
  bulk nodes alone, as the drift test does; the supply testbench's sample
  9 then took 177 s.
- A first record that still moves is extended by 2.5 s, five of the
  slowest time constant met at any corner (0.45 s at slow), before any
  probe reads the time constants from the admittances.
- The probe's operating point runs at a relative tolerance of 1e-3. From
  the settled state of the stability testbench at slow it fell at 1e-4
  through gmin and source stepping to the transient fallback, several
  minutes for each of its eleven analyses, and converged in 2.5 s at
  1e-3; with a gmin of 1e-15 it converged in 2.7 s as well. The voltage
  tolerance is vntol (1 mV) at either relative tolerance.

The clean-clone CI run of commit 4a28c84 (2026-12-25) took 27 minutes on 8
cores and summed 191.7 CPU minutes of testbench time. Response sample 3
gave no f0 ratio: its low-range record at 200 us stopped at 44 ms with
'timestep too small' in the kit's well diode of wp1. The same record with
a largest step of 100 us ran through, so a record that stops that way now
runs once more at half its largest step. The clean-clone CI run of commit
a4b8d27 (2026-12-25) then took 25 minutes on 8 cores and summed 179.3 CPU
minutes: response 34 runs, distortion 13, supply 13, stability,
dynamic_range and the short testbenches 3 each. Every one of the 30
response samples gave an f0 ratio, and every row gives a value at slow.

Two cuts were tried and taken back. A first settling run of 2.5 s, five
time constants at slow, costs about what 0.25 s does, because a run takes
1000 print steps whatever its length; but from its state the stability
testbench's probe at slow, then still at a relative tolerance of 1e-4,
fell to gmin stepping on every operating point, about a minute each, where
the state after 0.25 s and one extension solved in 3 s. The two states lay 3.5 mV apart on the outputs and 2.8 mV
on the bulk nodes, both settled by the testbench's criteria. Reading the
response tones over half the base period, which holds whole half cycles of
the odd harmonics of 2 Hz that the tones are, moved the low range's match
error at tt from 5.2 % to 19.4 %, because the cubic drift term takes up
the lowest tones over so short a window.

48. NMOS stack held at a drain reference
========================================

A trial MI-OTA keeps its NMOS diodes' and copies' drains at a reference
vx of about 5.6 UT instead of at the diodes' gate voltage (design review,
section 7). It is not part of this revision's cells (design review,
section 7.5). Each attempt was run on one OTA with the ota testbench
(schematic, 2026-12-25) at slow, tt and fast. Margins are the
least drain-source voltage above 4 UT over the listed devices, low range
then high range.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Attempt
     - Cell
     - Result
   * - Before
     - diodes XM3, XM4 (W/L 1), copies under one-device boosters
     - tt: -26.2 mV (XM6) and 46.1 mV; gm 9.30 and 90.50 nS, ratio 9.74;
       supply rejection 8.5 dB and 29.2 dB
   * - 1
     - section 7.1 with N1 to N3: XM3 to XM6 at W/L 0.2 in 0.5 um fingers,
       separate tails, booster mirrors of W/L 0.1, no compensation
     - slow high -27.2 mV (the loop tails), fast low -103.1 mV (the
       booster mirror needs a VGS below 0 V at ff 70 C); the d1 loop
       rings near 38 kHz
   * - 2
     - wider loop pairs, booster mirrors of four 0.15/10 um in series
     - every margin 9.8 mV or more; ratio 9.38, 9.03 and 9.21; the d1
       loop's phase margin 16 degrees
   * - 3
     - 150 fF from d1 to g1 and from d2 to g2
     - same margins; the d1 loop 64 to 80 degrees, the boosters 52 to 71;
       about 125 NMOS fingers
   * - 4 to 14
     - lean variants (scratch log of the second cut): single fingers of
       different width copied 1.44 to 1.82 times instead of 1.5, one-finger
       sinks at Iset/32 sat on their leakage floor at ff 70 C, and a
       narrow diode's share of a wide one moved by two times over the
       corners
     - kept: whole 1.5 um fingers, one Iset/4 tail a side shared by the
       d1 loop and the booster, cross-gated stacks (section 7.3)
   * - Trial cell
     - 32 fingers
     - slow 25.2 mV (XM6) and 19.2 mV (XMT1), tt 31.6 and 32.7 mV (XM6),
       fast 16.4 mV (XMN5) and 37.8 mV (XM6); gm 10.37 and 97.22 nS,
       10.10 and 91.15 nS, 9.63 and 88.03 nS; ratio 9.37, 9.02, 9.14;
       supply rejection 9.4 to 9.9 dB and 28.1 to 29.3 dB

The trial cell replaced XM3 to XM6, XMa5, XMa6, XM16, XM16c, XM17 and
XM17c of the cell with the devices below (junction areas left out); the
rest of the cell was unchanged. It was drawn at 168.3 um by 117.0 um with
the drain regulators and comparators in the PMOS mirror's row and a second
NMOS row for the stacks, the reference and the two capacitors.

.. code-block:: text

   XMVB vb vb vss vss sg13_lv_nmos w=1u l=10u ng=1
   XMXS vx vb vss vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMX vdd vb vx vss sg13_lv_nmos w=10u l=1u ng=1
   XM3 d1 g1 vss vss sg13_lv_nmos w=3u l=10u ng=2
   XM6 x6 g1 vss vss sg13_lv_nmos w=4.5u l=10u ng=3
   XM6c out g6 x6 vss sg13_lv_nmos w=7.5u l=3u ng=1
   XM4 d2 g2 vss vss sg13_lv_nmos w=3u l=10u ng=2
   XM5 x5 g2 vss vss sg13_lv_nmos w=4.5u l=10u ng=3
   XM5c d5 g5 x5 vss sg13_lv_nmos w=7.5u l=3u ng=1
   XMC1 vss d1 c1 vdd sg13_lv_pmos w=8u l=10u ng=1
   XMC1x g1 vx c1 vdd sg13_lv_pmos w=5u l=10u ng=1
   XMB6 g6 x6 c1 vdd sg13_lv_pmos w=5u l=10u ng=1
   XMD1a g1 g1 xd1 vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMD1b xd1 g2 vss vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMN6a g6 g1 xn6 vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMN6b xn6 g2 vss vss sg13_lv_nmos w=0.5u l=10u ng=1
   XCC1 d1 g1 cap_cmim w=10u l=10u
   XMC2 vss d2 c2 vdd sg13_lv_pmos w=8u l=10u ng=1
   XMC2x g2 vx c2 vdd sg13_lv_pmos w=5u l=10u ng=1
   XMB5 g5 x5 c2 vdd sg13_lv_pmos w=5u l=10u ng=1
   XMD2a g2 g2 xd2 vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMD2b xd2 g1 vss vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMN5a g5 g2 xn5 vss sg13_lv_nmos w=0.5u l=10u ng=1
   XMN5b xn5 g1 vss vss sg13_lv_nmos w=0.5u l=10u ng=1
   XCC2 d2 g2 cap_cmim w=10u l=10u
   XM19 vb ib vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1
   XMT1 c1 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1
   XMT2 c2 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1

The phase margins of the trial's loops, by double injection from each
corner's settled state, are 67 to 81 degrees for the d1 loop and 64 to 82
degrees for the boosters. The cell draws 65.64 nA at tt in the low range
(65.62 nA before). On the drawn cell (single runs of 2026-12-25) the
margins read 17.8 and 19.2 mV at slow, 31.5 and 32.7 mV at tt and 16.4
and 37.8 mV at fast, the gm ratio 9.38, 8.86 and 9.12, and one OTA's
supply rejection 5.5, 5.2 and 4.4 dB in the low range and 24.4, 23.8
and 22.9 dB in the high range.

The gm ratio is set by the input pair. With zero-volt sources on the
pair's drains, the pair's own drain current scales by 9.58, 9.17 and 9.18
at slow, tt and fast between 10 Hz (low range) and 100 Hz (high range).
At tt the divider's corner lies near 10 Hz, so the low range's reading
carries part of the DC weight, which the compensated divider sets about
10 % above the in-band weight; the ratio at 300 Hz and 3 kHz is about 9.4
at every corner. The cell of this revision reads 9.74 at tt (schematic) because its
triode copies cost the low range about 6 % more gain than the high range.

The power testbench stopped with 'timestep too small' in the well diode
of wp1 at 3.2 ms to 3.7 ms into the supply ramp with the trial cell, where
this revision's cell passes the same deck; with a 10 us step cap it read
449.6 nW and 4.284 uW at tt (schematic), in 43 s to 54 s instead of 9 s.
The same stop ended the trial's distortion runs at slow in its CI run
(design review, section 7.5).

49. Supply rejection of one MI-OTA by path
==========================================

One OTA's supply rejection was split by path at tt in the low range, from
the ota testbench's settled state with the trial NMOS stack of note 48
(schematic, 2026-12-25); the output mirror and the sources are the same in
this revision's cell. A copy of the testbench's probe deck moved the cell's vdd
connections to 13 sources at the same DC, each driven in turn; the parts
summed to the whole within 0.001 % from 1 Hz to 10 kHz, and the copy
read 9.557 dB like the testbench. The table gives the rejection that each
path alone would leave, with a PMOS group's own wells counted with it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Path
     - 1 Hz
     - 100 Hz
     - 10 kHz
   * - Output mirror XM10, XM9 and cascodes, with their wells
     - 38.4 dB
     - 37.3 dB
     - 8.1 dB
   * - Sources and tails on ib (XM13, XM7, XM8, XM19, XMT1, XMT2)
     - 108.5 dB
     - 94.9 dB
     - 23.2 dB
   * - Bias bank and vbg
     - 153.8 dB
     - 121.3 dB
     - 45.4 dB
   * - Whole cell
     - 38.4 dB
     - 37.3 dB
     - 9.6 dB

The testbench's figure is its worst point, at 10 kHz, and comes from the
output mirror. Below about 100 Hz it is XM9 and XM9c's output conductance
seen from vdd (about 1/(8 GOhm), as the model's gds and gm predict); above,
a current like that of a 61 fF capacitor, because XM9c's gate, source and
well all follow vdd and its drain is the output. Within 2 f0 the cell
rejects 35.6 dB. Each source and tail on ib injects a common-mode current
that another cancels, so those paths leave only 23 dB at 10 kHz together.
The direct mend is a cascode XM9c (and XM10c with it) of less drain
capacitance, such as 25/0.5 um in place of 50/1 um, which keeps its W/L
and headroom; a 0.5 um cascode cost 2 dB in a follower before, so it
needs the ota and follower testbenches. It was not built.

50. CI on a system Python
=========================

A clean-clone run of .ci/run with only the system's directories on PATH
stopped in `make setup`, because Debian's Python 3.13 refuses pip outside a
virtual environment (PEP 668). .ci/run now makes a venv in build/venv
(installing python3-venv where it is missing) and puts it first on PATH, so
that the testbenches' `python3` finds numpy and scipy there. The clean-clone
runs of a4b8d27 and later passed this way.

51. Testbench time over the budget on unchanged testbenches
===========================================================

Two clean-clone CI runs on 2026-12-26, of d78787f and 1f8508d, whose
changes over 1b0ef5a touch documents only, summed 208.2 and 211.6 CPU
minutes of testbench time against the budget of 200, in 28 and 29.2
minutes on 8 cores. Every figure of both runs equals that of the runs of
a4b8d27 and 1b0ef5a on 2026-12-25, which summed 179.3 and 169.9 CPU
minutes. The response testbench took 5595 s and 6106 s over its 34 runs
(distortion 2621 s and 2523 s, supply 1415 s and 1345 s, stability
1389 s and 1297 s, dynamic_range 1176 s and 1129 s).

Cause: not found. The decks and their figures are the same, so the
spread of about 20 % most likely comes from how fast the machine ran
them; neither the step counts nor the machine's load were compared. The
budget as met on 2026-12-25 left no margin for such a spread. Not looked at: whether
numpy's BLAS threads in the measurements, which no script limits, share
the 8 cores with the eight ngspice runs.

Fix: none made yet. The budget is unmet until the testbenches take less
time or the spread is found and removed.
