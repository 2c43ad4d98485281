=============================
Smiquad design review record
=============================

The plan was reviewed before design by reviewers with no part in it, who had
only the specification and the plan. A second review of the plan later added
three cases (C1 to C3). Each finding below gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. "Not run yet" means exactly that: no simulation covers the finding so far.
Figures in sections 1 and 2 are from ngspice runs of the first build's
schematic, before any block was drawn; figures in sections 3 to 5 are from
the second build, with the drawn MI-OTA's extracted netlist in every
instance where the text says extracted. All are at the typical corner (tt,
0.65 V, 27 C) unless a corner is named, and come from the testbenches named
in the last column, run by signoff.

1. Findings
===========

The table lists every finding with its coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Follower and summer poles near 14 to 31 f0 give 74 % to 86 % response
       error against an ideal biquad up to 10 f0.
     - high
     - One biquad fitted to all five responses from f0/10 to 2 f0; 0.5 pF
       loads. The summers' bandwidth was 21 to 32 f0 and the match error 12
       %; regulated-cascode copies at 1.5 Iset (design note 11) bring the
       followers to 34 to 54 f0.
     - response testbench: match error 6.2 % (low range) and 6.1 % (high
       range); stability testbench prints each follower's unity-gain
       frequency over f0.
   * - R2
     - A gate-tied lv PMOS pseudo-resistor leaks 129 fA at 27 C and 958 fA at
       70 C, a divider corner near 1 Hz and 8 Hz.
     - high
     - Back-to-back pairs of cut-off lv PMOS with their wells at VDD. Not
       fixed: the corner is 0.37 Hz and 0.46 Hz at tt and tens of Hz at fast,
       where the well leakage sets it (design note 5).
     - divider testbench at every corner; divider_corner is on the pending
       list.
   * - R3
     - A single cut-off device rectifies; VI and LP shift by -20 mV at 100
       mVpp and never recover from overdrive for minutes.
     - high
     - Every pseudo-resistor is two cut-off lv PMOS back to back.
     - Bulk drift run (40 s at fast, 100 and 200 mVpp) and overdrive record
       through the model: not run yet, on the pending list.
   * - R4
     - Well and junction leakage set the bulk node at 70 C, and gmin of 1e-12
       S swamps the node.
     - high
     - ddnwpsub sized to the drawn well on every wp and wn; gmin 1e-17 S
       (1e-15 S moved the settled bulk nodes at slow, design note 32); the
       sources sit within 50 mV of the bulk by the VBG replica.
     - divider testbench, from a settled state at every corner (design
       note 21), prints the bulk shifts. The gmin comparison is a record,
       not a CI check: settled runs of the divider testbench at slow at
       1e-15, 1e-17 and 1e-18 S (design note 32), whose last two agree
       within 0.1 mV. The first build's operating point at 1e-16 S was
       dropped, since it held the bulk nodes and could not move them.
   * - R5
     - An input-pair offset counts about 23 times at an MI input, so LP
       carries 36 mV to 65 mV sigma.
     - high
     - Not fixed. The mismatch runs of the response testbench confirm the
       case: some samples hold LP, BS and AP 130 mV to 240 mV from VCM.
     - Offset run (30 seeds at slow, second build, extracted): LP 103 mV
       sigma in the low range (design note 29); rows lp_offset_mismatch and
       f0_ratio_mismatch are open.
   * - R6
     - A VBG replica carrying the range current compresses the f0 ratio to
       9.47 to 9.55.
     - high
     - Replica fed from the x1 leg in both ranges.
     - ota testbench (row ota_gm_ratio, every corner): gm 9.15 nS at Iset and 88.8 nS at 10 Iset, a ratio of
       9.70; response testbench: f0 ratio 9.88.
   * - R7
     - Four OTAs in the LP path give a DC supply rejection of about A0/4.
     - high
     - Regulated-cascode NMOS copies (design note 11) raise the summers' loop
       gain at f0/10 from 34 dB to 38 dB; A0 is still short of 52 dB.
     - stability testbench prints a0_db for gm4 to gm6; supply testbench:
       19.5 dB at tt, on the pending list (design note 16).
   * - R8
     - Summer inputs on BP load it with a full CB and feed VI forward by 4.7
       %, leaving BS 29 dB deep and AP 7 % off.
     - medium
     - C2 sized with the summers' CB counted.
     - response testbench: BS 22.4 dB deep and AP 2.4 % off at f0 (low
       range), 23.6 dB and 0.4 % (high range).
   * - R9
     - White noise alone gives 0.33 mVrms at LP at 10 nA.
     - medium
     - Flicker noise dominates (design note 15): the input pair and its
       sources were enlarged; the dynamic-range row is still open.
     - ota testbench (.noise of one MI-OTA): 1.07 mVrms referred to the input
       from 1 Hz to 200 Hz; dynamic_range testbench: LP noise 1.92 mVrms, DR
       36.4 dB.
   * - R10
     - The dynamic-range search of 6 to 8 transients takes 3 to 16 minutes.
     - low
     - At most four transients with interpolation; every testbench has a
       time-out.
     - Run time of every testbench run printed in the CI log
       (scripts/bench_times.py).
   * - C1
     - gm6 pseudo-resistors saturate, so a static 50 mV input gives an 11 %
       error and above 79 mV VI rails.
     - high
     - Confirmed: +6.9 % static gain error and +15 mV offset at tt after 3 s (+9.3 % in a 5 s run with the
       earlier deck). Three
       pairs in series gave -2.6 % but broke the small-signal testbenches'
       operating point (design note 19); still open.
     - follower_dc testbench (row follower_static_gain, at every corner); on
       the pending list.
   * - C2
     - The offset, well-leakage and 0.1 Hz budgets contradict each other.
     - high
     - Confirmed: the well leakage is a hundred times the plan's (design note
       5) and mismatch samples rail (R5). Not fixed.
     - divider testbench; the offset run (design note 29: 17 of 29 samples
       over 1 % THD at slow); rows lp_offset_mismatch and thd_mismatch.
   * - C3
     - A VCM made by a divider from VDD leaves about 6 dB of supply
       rejection.
     - medium
     - VCM is specified as a quiet VSS-referred reference; every testbench
       drives it from a VSS-referred source through 10 kOhm.
     - make vcm-runs: supply and response at slow (0.6 V) and fast (0.7 V)
       with VCM at 0.325 V, a record outside CI (results in the table below).

2. VCM at 0.325 V on both supplies
==================================

``make vcm-runs`` ran the supply and response testbenches at the slow
(0.6 V) and fast (0.7 V) corners with VCM at 0.325 V, on 2026-12-24, on the
schematic. It is a record outside CI. The figures repeat the nominal
corners' picture: VCM in this window moves neither failure.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Testbench
     - slow, 0.6 V, VCM 0.325 V
     - fast, 0.7 V, VCM 0.325 V
   * - response
     - low range f0 105.8 Hz, Q 0.69, match error 5.7 %; high range
       f0 1405 Hz, match error 96.5 % (the NMOS stack collapse of design
       note 17)
     - no value: the biquad fit fails as at the nominal fast corner (well
       leakage, design note 5)
   * - supply
     - no value: no operating point (design note 13)
     - -1.1 dB (low range) and 13.3 dB (high range)

3. MI-OTA change after the first build
======================================

3.1 The change
--------------

The MI-OTA keeps its topology: a bulk-driven lv PMOS pair with triode
degeneration at m = 0.5, PMOS current sources with self-cascodes, NMOS diodes
with regulated-cascode copies at 1.5 Iset, a self-cascoded PMOS output mirror,
and three equal cap_cmim inputs a side, each biased by one back-to-back pair
of cut-off lv PMOS with their wells at VDD. The following was changed.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Before
     - After
   * - Input pair and degeneration
     - XM1, XM2 8/0.5 um (2 fingers), XM11, XM12 4/0.5 um, one n-well a side
     - each side split in two halves (XM1a, XM1b 4/0.5 um, XM11a, XM11b
       2/0.5 um), each half in its own n-well; wells placed A B B A with
       identical straps, dummy gates outside the wells
   * - NMOS diodes and copies
     - XM3, XM4 6/6 um; XM5, XM6 9/6 um; boosters XMa5, XMa6 1.5/6 um
     - XM3, XM4 10/10 um; XM5, XM6 15/10 um; XMa5, XMa6 2.5/10 um (same W/L,
       2.8 times the area)
   * - PMOS sources and ib diode
     - XM7, XM8, XM13 4/8 um with 10/1 um cascodes; XM16, XM17 1/8 um
     - XM7, XM8, XM13 16/8 um (4 fingers) with 40/1 um cascodes; XM16, XM17
       4/8 um with 10/1 um cascodes (W/L four times, area four times)
   * - PMOS output mirror
     - XM9, XM10 20/4 um in one finger with 50/1 um cascodes
     - XM9, XM10 20/2 um in 4 fingers for the n-well ties (W/L 10, for the
       slow corner's headroom, design note 25), the same cascodes
   * - Well diodes at the top level
     - one ddnwpsub of 6 x 5 um a side
     - two ddnwpsub a side, each of one drawn half-well (5.8 x 6.78 um)
   * - Pseudo-resistors, cascodes, bulk-node bias
     - unchanged
     - unchanged (the options tried for the slow-corner headroom and the
       fast-corner leakage are in the design notes)

The small-signal testbenches (supply, stability, divider, ota, the .noise
run) now start from a settled state: a 20 ms power-up at a 50 us step cap,
then a transient with constant sources at steps of at most 5 ms for at
least five time constants of the slowest bulk node, then the operating
point solved with every node set to the settled state and every bulk node
held there through 1 GOhm in series with 1e20 H. The response testbench's
record starts from the same settling, cut at 40 s (design note 28).

3.2 Review of the change
------------------------

The change was reviewed by one reviewer with no part in it, who had only
the specification, the text above and the cell netlist before and after,
and worked by reading and arithmetic on the kit's model cards, with no
simulation. In the version reviewed the pair halves were 8/1 um and the
PMOS mirror was twice its width. The findings, and what was done, are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - Two wells a side double the well leakage (0.70 pA a side at 70 C
       against 0.31 pA); the excess forward-biases the pair's sources and
       puts the bulk corner near 6 Hz.
     - high
     - The pair halves went back to 4/0.5 um, which drew the wells at
       5.8 x 6.78 um (25.2 um of perimeter each). Two wells a side stay,
       because a merged well unbalances wp against wn (B9). The fast corner
       stays open (B2, B3).
     - divider testbench at fast; design notes 21 and 23
   * - V2
     - The larger pair adds about 60 fF to each bulk node, so the divider
       gain falls from 0.305 to 0.273 and f0 by 10 %.
     - medium
     - The pair went back to its first size (V1). Response at tt with the
       larger pair: f0 93.8 Hz, with the first size see the README.
     - response testbench
   * - V3
     - XM9c at twice the width adds 57 fF on the output and doubles the d5
       capacitance, taking 26 % from the followers' bandwidth.
     - medium
     - XM9, XM10 and their cascodes went back to 20 um and 50/1 um wide.
       With the wider mirror the low-range match error had risen from 6.2 %
       to 9.4 % at tt. For the slow corner's headroom (B1) XM9 and XM10
       were later shortened to 20/2 um, which keeps the width.
     - response and stability testbenches
   * - V4
     - The NMOS copies still set the offset (15.1 mV of 16.4 mV referred to
       the bulk), so four times the pair area buys little.
     - medium
     - Agreed. The copies are at the largest W/L = 1 device that one
       finger length allows (10/10 um); more area needs series devices,
       which was not done. The offset rows stay open.
     - offset run; rows lp_offset_mismatch and f0_ratio_mismatch
   * - V5
     - In an A B B A row wp runs over the B wells and wn does not, about
       2 fF of difference.
     - low
     - No change: the drawn straps of wp and wn are identical Metal3 lines
       of the same length, with two vias each (layout/mi_ota.tcl).
     - LVS of mi_ota; extracted netlist
   * - V6
     - Stated figures disagree with the netlist: W/L of the sources grew
       four times, not two; the copy error is 0.9 %, not 0.3 %.
     - low
     - Corrected in this table and in the netlist comments.
     - reading of cells/mi_ota.spice

The reviewer found sound: the finger counts and ratios, the junction areas,
the headroom at ss, 0.6 V, 0 C and 100 nA on the nodes that the resizing
moves (ib about 37 mV higher), the power, the degeneration devices' zero
first-order offset, the regulated-cascode booster's phase margin and the
bulk-node hold of the testbenches, which is open in AC and .noise.

4. Coverage of the first build's review
=======================================

The review of the first build found B1 to B10. The table gives, for each,
what was done and the test or run that covers it. Figures are from the runs
named in doc/design_notes.rst (notes 21 to 26) and, where the README names
it, from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix or reason for none
     - Test or run
   * - B1
     - Slow, high range: the NMOS stacks collapse (match error 97 %).
     - XM9, XM10 at W/L 10 and the NMOS diodes and copies at 10 um: the
       slow high range's match error falls to about 9 % and the f0 ratio
       to about 9.6 (response testbench, schematic, unsettled record). The
       4 UT margin at 10 Iset is still -55 mV on XM5c; five variants that
       reach it break the copies at Iset (design note 25). In the sign-off
       run (extracted) the slow distortion testbench reads 0.28 % THD in
       the high range 40 ms after power-up, but one OTA's gm ratio is 9.45
       at slow, and the settled slow filter fails in both ranges for
       another cause: the bulk nodes' DC follows the pair's junctions
       (design notes 28 and 33). Open.
     - ota testbench prints vds_margin_low_mv, vds_margin_high_mv and the
       device at every corner; response and distortion at slow; f0_ratio
   * - B2
     - Fast, low range: the filter sits 200 mV off VCM; the bulk corner is
       near 40 Hz.
     - The bulk node's current and conductance were broken down by device
       at fast in a settled state (design note 23): the pair's gate-edge
       junctions and the pseudo-resistors each hold about 50 pS. A
       compensating junction, a quarter-width pair and thick-oxide
       pseudo-resistors were tried (design notes 23 and 33); none reaches
       f0/30. Open, with the analysis.
     - divider testbench prints bulk shifts, corners and the follower's
       offset at every corner; ota testbench at fast
   * - B3
     - The 0.1 Hz divider corner at 70 C is bounded by leakage over node
       capacitance.
     - Bounded as the review gives; the drawn wells (5.8 x 6.78 um, two a
       side) are in the well diodes, whose share is 0.004 pS. The
       pseudo-resistors' own 17.6 pS at zero current already sets 4 Hz.
       Open, with the analysis (design note 23) and the attempts of B2.
     - divider testbench at every corner, settled
   * - B4
     - Mismatch: the mirrors set the LP offset (145 mV sigma).
     - NMOS mirror area 2.8 times, the pair's sources four times (design
       note 22); the copies are at the largest one-finger device. More
       area needs series devices, not done. The offset run gives LP
       103 mV sigma at slow (design note 29). Open.
     - offset run (make offset-run); rows lp_offset_mismatch,
       thd_mismatch and f0_ratio_mismatch
   * - B5
     - Small-signal testbenches accept operating points with 100 pA of
       KCL error.
     - Every small-signal testbench and the .noise run start from a
       settled state, with every bulk node held there, and gmin is
       1e-17 S, where the settled state no longer moves with it (design
       note 32); each prints
       bulk_error (under 0.02 mV in the runs of design note 21) and fails
       over 1 mV. The response record starts after at most 40 s of the same
       settling (design note 28); the distortion testbench starts from
       power-up, which its mismatch samples at slow can afford.
     - benches/settle.py in the supply, stability, divider, ota, response,
       dynamic_range and follower_dc testbenches
   * - B6
     - Settling at slow outgrows fixed holds and step caps.
     - Settling runs at a print step, which ngspice takes as its largest
       step, of a thousandth of the run or 5 ms (design note 21) for at
       least five measured time constants, until the drift over the last
       fifth is under 1 mV; a testbench that can't settle fails. At slow
       and fast several testbenches reach their 20-minute time-out while
       settling (sign-off run); with a 0.5 s first settling run the fast
       corner now settles in minutes, while 20 response mismatch samples
       time out at tt (CI run of 12fd663, design notes 35 and 36).
       The time-outs came from Newton iterations, up to 20 a point in some
       settled states; the settling runs now use a relative tolerance of
       1e-3 and the response and supply testbenches 30 minutes (design
       note 37). In the CI run of cabb79c 25 of 30 response samples and 8
       of 10 supply samples give figures (design note 41). The follower_dc hold is replaced by two
       settled states, which read -13.6 % at tt and -51.8 % at slow
       (schematic), -16.4 % and -71.5 % in the sign-off run (extracted).
     - every settled testbench prints settle, tau, settle_over_tau and
       bulk_drift for each range
   * - B7
     - PSR: four OTAs add their supply errors coherently.
     - Settled, the filter rejects 10.6 dB at DC and 24.7 dB in mid-band
       (low range, tt, schematic) and 8.2 dB and 12.0 dB in the sign-off
       run (extracted); one OTA rejects 41 dB in mid-band and falls below
       10 Hz, which points at the pseudo-resistors' wells on VDD. Wells on
       the inputs gave no operating point. Open.
     - supply testbench; ota testbench prints psr_ota_low_db and
       psr_ota_high_db
   * - B8
     - DR: parallel integrator inputs alone stop at 39 dB.
     - Not changed in this build: 36.0 dB at tt in the sign-off run
       (extracted). Open.
     - dynamic_range testbench from a settled state
   * - B9
     - A common-centroid pair with merged wells unbalances the well
       leakage.
     - Four equal wells A B B A with identical straps; wp and wn carry
       21.2 and 21.4 fF of wiring, 0.22 fF between them.
     - LVS of mi_ota; the extracted netlist; the well-strap fault
   * - B10
     - The follower's static gain is 2.6 % off with three pairs.
     - Settled, the single pair reads -13.6 % at tt; three pairs in
       series gave no settled operating point (design note 26). The pair's
       junctions hold 70 % to 87 % of each bulk node's DC conductance, so
       the inputs carry too little of its DC (design note 33, three
       attempts on the pseudo-resistors). Open.
     - follower_dc testbench (row follower_static_gain)

5. Records of the second build
==============================

The records below ran with gmin at 1e-15 S, before design note 32 set it to
1e-17 S; they were not repeated, so their slow figures carry that setting.

5.1 Crossings
-------------

``make crossings`` ran the shortest testbench of each block (ota for the
MI-OTA, power for the bias bank and the whole filter's current, response
for the filter) once at each crossing of records/crossings.toml, on
2026-12-24, with the extracted MI-OTA. It is a record outside CI.

.. list-table::
   :header-rows: 1
   :widths: 19 27 18 36

   * - Crossing
     - ota (low / high range)
     - power
     - response
   * - ss, 0 C, 0.6 V, bcs capacitors
     - gm 9.54 / 90.2 nS, ratio 9.45 (missed, 9.5 to 10.5); margin at
       Iset +42.5 mV, at 10 Iset -55.1 mV; one OTA's PSR 5.7 / 21.5 dB
     - 411 nW, 3.88 uW
     - f0 149 / 1320 Hz, Q 0.59 / 0.62, match error 84 % / 106 %: the
       record starts after 40 s of settling, 1.2 and 3.3 time constants
       (design note 28)
   * - ff, 70 C, 0.7 V, wcs capacitors, VCM 0.35 V
     - gm 1.71 / 71.0 nS, ratio 41.4 (missed); margin -84.3 / -35.8 mV
     - 530 nW (above the 500 nW of the typical row), 4.59 uW
     - no value: the high range's settling did not finish within the
       testbench's 20 minutes
   * - ff, 70 C, 0.6 V, bcs capacitors
     - gm 1.65 / 67.2 nS, ratio 40.7 (missed); margin -85.0 / -35.9 mV
     - 452 nW, 3.93 uW
     - no value: as above
   * - ss, 0 C, 0.6 V, wcs capacitors, VCM 0.325 V
     - gm 9.78 / 92.4 nS, ratio 9.45 (missed); margin +42.5 / -55.1 mV
     - 411 nW, 3.88 uW
     - no value: the biquad fit did not converge on the low range's record,
       which starts 0.71 time constants into settling

The crossings repeat the nominal corners' failures and add two: the gm ratio
at the slow crossings sits just under 9.5 (the headroom of B1 at 10 Iset),
and the quiescent power at ff, 70 C and 0.7 V is 530 nW, above the 500 nW
that the specification sets at typical. Neither was mended; both stand on
the pending list under the crossings entry.

5.2 Offset run
--------------

``make offset-run`` (30 mismatch seeds at slow with VCM at 0.325 V, the
distortion testbench, extracted MI-OTA) gave figures for 29 samples; one
stopped in the well diode at the end of the supply ramp. LP sits -6.0 mV
from VCM on average with 103 mV sigma in the low range (3 sigma 309 mV
against 100 mV), and 17 of 29 samples pass 1 % THD at 100 mVpp. Design
note 29 gives the table.

6. Compensated input divider
============================

6.1 The change
--------------

The pair's gate-edge junctions hold most of each bulk node's conductance at
every corner (design note 33), so below the divider corner each bulk node
followed the pair's own source, mid and drain nodes more than its inputs.
The divider is made compensated instead of high-pass. Each input's weight on
its bulk node is G_MR/(3 G_MR + G_j) at DC and CB/(3 CB + Cp) in band, and
the pseudo-resistors are made strong enough that the two are equal, with
G_j the pair's junctions read in circuit. The 0.1 Hz divider corner is given
up as out of reach (D1); the row is still run and printed.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Before
     - After
   * - Pseudo-resistor of each of the six inputs
     - one back-to-back pair of cut-off lv PMOS, 0.15/10 um, wells at VDD
     - a stack of three back-to-back pairs in series (XMRkSj, j = 1 to 6,
       inner nodes rkS_1 to rkS_5), gates on the outer ends of each pair;
       reviewed as 2.2/1.2 um devices with their wells at VDD, built as
       1.5/1.8 um devices with each pair in an n-well of its own tied to
       its common drain (section 6.2, V1, V2 and V4)
   * - Divider testbench
     - corner and bulk shift of the follower
     - adds a second cell on the bank's ib1, wired as the integrator gm1
       with its output into 10 MOhm to VCM, whose six inputs are driven
       one at a time through 10 kOhm; each input's DC weight (0.1 mHz) and
       in-band weight (10 kHz) on its bulk node and their ratio are printed
   * - Rows of the project's own
     - none on the weights
     - divider_weight: every input's DC over in-band weight within 0.85 to
       1.15 at every corner in both ranges
   * - Settled testbenches
     - the probe holds the bulk nodes at their settled voltages
     - the probe also holds the stacks' inner nodes; time constants are
       read on the bulk nodes alone; the largest settled voltage across one
       pair of any stack is printed (at most UT)

The expected results are bulk time constants of seconds at slow and tens
of milliseconds at tt, a follower static gain within 2 %, and a filter
whose DC no longer follows the pair's junctions, at slow and fast as at
tt. The NMOS copies' headroom (D6) is a separate change.

6.2 Review of the change
------------------------

The change of section 6.1 was given, with the specification and the
netlists before and after, to one reviewer with no part in it, who worked
by reading and by short ngspice runs of single kit devices and of a model
of one bulk node (schematic, outside the project's testbenches). Its
distortion figures came from a follower closed by an ideal high-gain source
in that model, which is no part of the product. Each finding was then
checked with the project's testbenches (design note 42). The table lists
the findings, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - With the wells at VDD each stack device's conductance follows its
       source-to-well voltage (525, 679 and 884 pS at VCM -50 mV, 0 and
       +50 mV at fast), so where the path is resistive the follower reads
       9 % to 10 % THD in the reviewer's model.
     - high
     - Confirmed: the distortion testbench read 3.86 % (tt) and 5.82 % and
       5.96 % (fast) with 4.4/0.5 um stacks at VDD (schematic). Each pair now sits in
       its own n-well tied to its common drain; THD 0.23 % and 0.14 % at tt,
       1.27 % and 0.13 % at fast (schematic), 0.33 % and 0.15 % at tt and
       1.22 % and 0.13 % at fast (extracted, CI run of a4b8d27). The fast low range carries
       the follower offset of D6.
     - distortion testbench, rows thd_low and thd_high
   * - W2
     - The stacks' own junctions leak to the VDD well, which the weight
       formula leaves out; 2.2/1.2 um gives 0.781 at fast, and no length
       meets 0.85 to 1.15 at every corner with room for mismatch.
     - high
     - Confirmed at 2.2/1.2 um (0.774 and 0.716 at fast, schematic). With
       the wells of their own there is no leakage path to VDD; 1.5/1.8 um
       gives 1.045 to 1.103 at every corner on the schematic and 1.080 to
       1.142 extracted (CI run of a4b8d27). The fourth stack to VCM that the
       reviewer proposed was not needed.
     - divider testbench, row divider_weight
   * - W3
     - The drawn cell still has the old pairs, so LVS fails and the
       extracted netlist simulates the old divider.
     - high
     - The stacks are drawn in layout/mi_ota.tcl with every inner node
       labelled, and each pair in its own well.
     - signoff/mi_ota.toml (DRC, LVS, well-strap fault)
   * - W4
     - The VDD wells push about 23 pA into each bulk node at fast, a common
       shift of +43 mV, couple VDD onto the bulk nodes and share the stack
       voltage unevenly (28.0, 13.0 and 1.8 mV at fast).
     - medium
     - Confirmed by a stack alone (15.7 pA into each end at fast, kit
       models, design note 42). Removed with the wells of their own. One
       OTA's rejection at tt read 8.1, 8.0 and 8.5 dB (low range, schematic)
       for wells at VDD, at VCM and of their own, so the wells do not set
       it (D10).
     - stack_pair figures of every settled testbench; ota testbench
   * - W5
     - The 1 GOhm hold is 640 times an inner node's conductance at slow,
       so a wrong settled state on an inner node would be hidden; the
       largest pair voltage is not printed.
     - medium
     - The settling runs now print the drift of the inner nodes beside
       the bulk nodes', which alone are judged (design note 43). A
       transient operating point is accepted only within 1 mV of the
       settled state on every node. Every settled testbench prints
       stack_pair_low_mv and stack_pair_high_mv with the pair that has it.
       The hold currents are not printed.
     - settled testbenches; tests/test_stacks.py
   * - W6
     - The divider_weight row is not in the change, and weight_ratio is
       printed once an input, so only the last would count.
     - medium
     - The row is in signoff/smiquad.toml. The sign-off judges every value
       printed under one name (12 values a corner).
     - divider testbench, row divider_weight
   * - W7
     - The weight testbench is small-signal at VCM, and 0.85 to 1.15 still
       allows a 15 % weight step inside the low range at fast.
     - low
     - No change: the large-signal path is covered by the distortion
       testbench at 100 mVpp and the follower_dc testbench at +-50 mV.
     - rows thd_low, thd_high, follower_static_gain

The reviewer found sound: the stack's mismatch (1.6 % a stack at fast for
2.2/1.2 um), the added bulk-node capacitance, the testbench's weight
frequencies and its 10 MOhm load, and the settling cost.

6.3 Coverage of the corner runs' review
---------------------------------------

The review of the corner runs found D1 to D11. The table gives, for each,
what was done and the test or run that covers it. Figures are from the
clean-clone CI run of commit a4b8d27 (2026-12-25), extracted MI-OTA in every
instance, unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Done
     - Test or run
   * - D1
     - The 0.1 Hz divider corner is locked out of reach and still run. The
       compensated divider places the corner on purpose (0.37 Hz, 10.7 Hz
       and 428 Hz at slow, tt and fast).
     - divider testbench, row divider_corner (pending, with a 'tool:' reason
       because the sign-off reads the lock's attempts as file names)
   * - D2
     - Compensated divider: stacks of three back-to-back pairs, each pair in
       its own well, sized in circuit (design note 42).
     - divider testbench, row divider_weight: 1.080 to 1.142 over 36 inputs and
       corners (met)
   * - D3
     - Three pairs in series, each pair's well on its common drain, which
       also removes the body effect that the review of section 6.2 found.
     - distortion testbench: thd_low and thd_high; 1.22 % and 0.13 % at fast, where the
       low range carries the offset of D6
   * - D4
     - The stacks triple the range an OTA can cancel; every settled
       testbench prints the largest settled pair voltage.
     - follower_static_gain -1.70 % (tt), -3.94 % (slow),
       -29.8 % (fast, D6); stack_pair figures; offset run
       (section 6.4); lp_offset_mismatch and thd_mismatch stay pending
   * - D5
     - 1.5/1.8 um a device, 2.7 um2, about 1.4 % of stack conductance
       (1 sigma) at fast.
     - fast-corner mismatch record of the response testbench (section 6.4)
   * - D6
     - Not mended in this revision. A trial stack with its drains at a
       reference (section 7) met 4 UT everywhere but gave no value in
       several runs at slow.
     - ota testbench prints the least drain-source margin (XM6 -26 mV at tt
       in the low range, unchanged); the trial's CI run (section 7.5); rows
       ota_gm_ratio, f0_low, q_low and thd_low at fast stay pending
   * - D6, 70 C
     - Runs outside the project: the low range fails at 70 C at every
       process, the high range's match narrowly at ss, 0.6 V.
     - No project run; pending list
   * - D7
     - Sized from the weight cell of the divider testbench, in circuit, at
       every corner, not from single devices.
     - row divider_weight
   * - D8
     - Short bulk time constants, shorter records, probes that leave out
       the admittance runs on a flat record, one blind extension before a
       probe and the probe's point at a relative tolerance of 1e-3 (design
       notes 44 and 47).
     - scripts/bench_times.py at the end of CI: 179.3 CPU minutes against
       200, met; CI took 25 minutes on 8 cores
   * - D9
     - Time constants from the settling record where the admittance fails,
       a record ending on a repeated point accepted, logs written as they
       run, a biquad fit that starts from a grid search.
     - tests/test_settle.py, tests/test_benches.py, tests/test_wrdata.py,
       tests/test_response.py (eight BLAS settings); every row gives a value
       at slow, except the mismatch sample 7 of lp_offset_mismatch and
       thd_mismatch, whose distortion testbench starts from power-up and
       stops in the kit's well diode
   * - D10
     - The pseudo-resistors' wells were chosen from one OTA's rejection (8.1,
       8.0 and 8.5 dB at tt for VDD, VCM and wells of their own, design
       note 42). On the trial cell one OTA's rejection was broken down by
       path (design note 49): the output mirror XM9, XM9c sets it; the
       mend is not built.
     - ota testbench psr_ota figures; psr_low and psr_high stay pending
   * - D11
     - The compensated divider brings the DC weight to the in-band weight,
       so no mismatch sample rails: every sample gives a ratio.
     - f0_ratio_mismatch: 30 of 30 samples give a figure,
       10.16 to 10.90, 3 sigma bounds 9.95 to 10.94 (missed on the high
       side, and read 0.4 % high by the low range's 200 us step, design
       note 47)

6.4 Records of the compensated divider
--------------------------------------

The two records below ran on 2026-12-25 outside CI, with the drawn MI-OTA's
extracted netlist in every instance and the bias bank as its schematic.

``make offset-run`` (30 mismatch seeds at slow with VCM at 0.325 V, the
distortion testbench) gave figures for 29 samples. Sample 24 stopped in
the kit's well diode during the supply ramp, as one sample did on the
earlier cell. The table compares the two cells.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, slow, VCM 0.325 V
     - Cell before the change (section 5.2)
     - Compensated divider
   * - LP DC from VCM, low range, mean and sigma
     - -6.0 mV, 103 mV
     - -13.4 mV, 91.4 mV
   * - LP DC, 3 sigma
     - 309 mV
     - 274 mV, against 100 mV
   * - AP DC from VCM, low range, sigma
     - not given
     - 110 mV
   * - THD at 100 mVpp under 1 %, low range
     - 17 of 29 samples
     - 19 of 29 samples (worst 16.9 %)
   * - THD under 1 % in both ranges
     - not given
     - 9 of 29 samples

The offset is set by the current mirrors (B4), which this change leaves
alone, so the LP offset and THD rows under mismatch stay open.

``make fast-mismatch`` (10 mismatch seeds of the response testbench at
fast) gave figures for every sample. In the high range f0 reads 893 Hz to
1105 Hz (mean 963 Hz, sigma 59 Hz, 6.2 %), and the OTAs' offsets put 11 mV
to 68 mV across the most loaded stack pair, so the record does not
separate the stacks' own conductance spread from the offsets. In
the low range f0 reads 117 Hz to 316 Hz and the match error 42 % to 119 %,
as the nominal fast corner does (186.5 Hz): the OTAs' own gain of about 5
there (D6) sets those figures, and the stacks carry 60 mV to 103 mV a
pair. The record therefore does not yet show the stacks' spread in the low
range at fast; it is to be repeated after the NMOS stack of D6 is mended.

7. NMOS stack of the MI-OTA
===========================

7.1 The change
--------------

The NMOS diodes and their regulated-cascode copies hold each copy's drain
at its diode's gate voltage, which runs from about 18 mV to 34 mV at fast
and Iset to about 200 mV at slow and 10 Iset, so the copies leave
saturation at low current and the cascodes have no room at slow in the
high range (D6). No single W/L serves both ends, so every NMOS mirror
drain is held at one reference VX of about 5 UT that does not follow the
gate voltage, and each gate is set by a loop.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Before
     - After
   * - Drain reference VX, one per cell
     - none
     - a diode MVB (gate and drain at vb) on a PMOS copy of ib, a copy MXS of
       MVB sinking from VX, and a wide follower MX from vb to VX, so that
       VX = UT ln(S_MX/S_MXS), set by one W/L ratio (148 for 5 UT) and
       free of VT and n in weak inversion
   * - Diodes XM3, XM4
     - diode-connected, so d1 and d2 sit at their own gate voltage
     - active diodes: a PMOS pair compares d1 (d2) with VX; its VX-side
       drain feeds a small diode MD (S3/16) that sets the gate g1 (g2) of
       XM3 (XM4) and of its copy, and its other drain goes to ground, so
       the loop holds the pair's drain node near VX
   * - Copies XM5, XM6 and boosters XMa5, XMa6
     - one-device boosters at the diode's current density hold x5 and x6
       at the diode's gate voltage
     - five-device boosters (PMOS pair on x5 or x6 against VX, NMOS mirror
       load) drive the cascode gates g5 and g6, so that x5 and x6 sit at VX
   * - PMOS mirror XM10, XM9 and cascodes
     - W/L 10 (20/2 um), 0.36 V at slow and 15 Iset
     - wider, so that d5 leaves XM5c its 4 UT at slow in the high range
   * - Rows of the project's own
     - none on headroom
     - ota_vds_margin: the ota testbench's least drain-source margin above
       4 UT over the pair, the sources, the copies, the cascodes and the
       boosters' pairs, at least 0 mV at every corner in both ranges,
       printed with the device that has it

The two boosters' Iset/4 are replaced by four amplifier tails and the
reference's Iset/32, about the same current per cell. The expected result is a gm
ratio within 9.5 to 10.5 at every corner and crossing, an OTA gain at fast
in the low range near that at tt, and the supply rejection of one OTA in
the low range near its 25 dB in the high range, before the remaining
supply paths of D10 are broken down.

7.2 Review of the change
------------------------

The change of section 7.1 was given, with the specification and the cell
before the change, to one reviewer with no part in it, who worked by
reading, by hand calculation and by operating-point runs of single kit
devices at ss 0 C, tt 27 C and ff 70 C (outside the project's
testbenches). Pair offsets, copy errors, loop stability and power are the
reviewer's hand estimates. The table lists the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N1
     - At ff and 70 C a W/L 1 diode with 148 mV across it needs a VGS of
       -13 mV to carry 10 nA, and MD cannot take g1 below 0 V, so the
       loop rails, XM3 and XM6 sink a fixed 14.3 nA and 21.4 nA, d1 falls
       to 40 mV and the OTA's gm is about zero at fast in the low range.
     - high
     - XM3 to XM6 go to W/L near 0.2 (diode voltage 63 mV at fast and
       Iset, about 267 mV at slow and 10 Iset).
     - trial's ota testbench at fast: gm 9.63 nS (schematic)
   * - N2
     - One narrow MD carries 0.41 to 0.65 of its design current at XM3's
       gate voltage, so the comparator unbalances and d1 sits 11 mV to
       15 mV under 4 UT at slow and 4 mV under at tt in the low range; the
       copies then read about 4.4 % high at slow.
     - high
     - MD is built from series devices of XM3's finger width, an exact
       fraction of XM3, and the tail is chosen so that MD takes half of it
       at nominal.
     - ota testbench at slow and tt, margin row and gm ratio
   * - N3
     - The booster pair's output device must hold (g5 - VX) + 4 UT of VSG
       (308 mV at slow and 10 Iset, 107 mV at fast) while the tail still
       fits; pairs of W/L 10 and 1 fail both ends, and a cascoded tail
       fails by about 49 mV at slow.
     - medium
     - Booster pairs near W/L 0.1 (1/10 um) with single-device tails.
     - ota testbench at slow, margin row over the booster pairs and tails
   * - N4
     - With about 0.8 pF on g1, gm_MD of 19.5 nS and d1 at high impedance
       the diode loop has an estimated 30 degrees of phase margin, and no
       stability or start-up row covers the four new loops a cell.
     - medium
     - g1 made the dominant pole or the loop gain cut; each loop's step
       response checked on one OTA.
     - loop check of one OTA (design notes); rows for the loops not built yet
   * - N5
     - The power estimate of section 7.1 added the boosters' current that
       the change removes; the sum is about 0.06 Iset less per cell, not 4 %
       more.
     - low
     - Estimate corrected in section 7.1.
     - power testbench

The reviewer found the reference sound (VX = UT ln 148 cancels VT and n,
and MX's Early effect raises VX by about 4.5 mV), the diode loop's pair
(W/L 10 leaves its tail 216 mV at slow and 10 Iset) and the cascodes
(XM5c keeps 124 mV and XM6c 180 mV at slow and 10 Iset with x5 at VX, so
the PMOS mirror need not be widened for 4 UT).

7.3 The trial cell
------------------

The change was built and drawn as a trial, which is not part of the
cells of this revision (section 7.5). Its first cut followed section 7.1
with the fixes of N1 to N4 (design note 48) and met 4 UT on every listed
device, but its 0.5 um fingers and four-device stacks gave about 125 NMOS
fingers a cell, each an extracted device, against 18 before, which the
testbench budget cannot carry. The trial cell has 32 fingers in these
parts.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Trial cell
   * - Drain reference
     - XM19 (Iset/30) into the diode XMVB (1/10 um), the copy XMXS
       (0.5/10 um) sinking from vx, and one follower finger XMX (10/1 um);
       vx reads 129 mV at slow, 145 mV at tt and 155 mV at fast
   * - Mirror inputs and copies
     - XM3, XM4 two 1.5/10 um fingers (W/L 0.3), XM5, XM6 three, because
       one-finger devices of different width do not scale with W at nA;
       cascodes XM5c, XM6c 7.5/3 um
   * - Drain regulation, one tail a side
     - XMT1 (Iset/4) shared by three PMOS: XMC1 on d1 to ground, XMC1x on
       vx into the diode XMD1 on g1, XMB6 on x6 into XMN6, which drives
       the cascode gate g6. XMD1 and XMN6 are equal two-device stacks whose
       lower device takes the other side's g2, so x6 settles at vx whatever
       their share and the stacks pass no differential signal
   * - Loop compensation
     - XCC1, XCC2 (cap_cmim 10 x 10 um, 150 fF) from d1 to g1 and d2 to g2
   * - Removed
     - the one-device boosters XMa5, XMa6 and their sources XM16, XM16c,
       XM17, XM17c
   * - Margin row
     - ota_vds_margin over XM1 to XM6, the cascodes, XM7c, XM8c, XM9c,
       XMXS, the tails, XMC1x, XMC2x, XMB5, XMB6 and the stacks XMN5, XMN6

The trial was drawn at 168.3 um by 117.0 um (the cell is 166.9 um by
92.2 um) and extracted to 134 devices (112); DRC, LVS and the well-strap
fault passed in signoff/mi_ota.toml.

7.4 Review of the trial cell
----------------------------

The cell of section 7.3 was given, with the specification and the cell
before it, to a second reviewer with no part in it, who read it and ran
operating-point sweeps of a scratch copy of its core (both loops, both
boosters, the stacks, XM3 to XM6 and the reference, with ideal pair
currents and tails) at slow, tt and fast, one mismatch sweep and one
start-up transient at slow. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N6
     - The ota testbench's gm ratio reads 9.37, 9.02 and 9.14 at slow, tt
       and fast (schematic), against 9.5; before the change tt read 9.57.
     - high
     - Not fixed. The copies carry the same share in both ranges within
       0.4 % (reviewer's core). Split at the pair's drains, the input pair
       alone scales by 9.58, 9.17 and 9.18 at 10 Hz and 100 Hz, and at tt
       the low range's 10 Hz point sits on the divider's corner. This
       revision's cell reads higher because its triode copies cost the low
       range 6 % more gain than the high range (design note 48). The
       trial's f0 ratio at tt reads 9.65 (schematic) and 9.67 (extracted).
     - trial's CI run (section 7.5); row ota_gm_ratio stays pending
   * - N7
     - XM3 and XM6 went from 100 and 150 um2 to 30 and 45 um2, so one
       copy pair's error rises from about 1.6 % to 3.0 % (1 sigma) at slow
       and one OTA's input offset from the copies from about 33 mV to
       62 mV (estimate); their flicker noise rises by 3.3 times.
     - high
     - Not fixed in the trial: larger copies of whole 1.5 um fingers
       double or triple the extracted devices of the NMOS row, which the
       testbench budget cannot carry. The trial's CI run gave LP offsets
       for only 4 of its 10 samples at slow (-44 mV to +14 mV), too few to
       measure the cost.
     - trial's CI run (section 7.5)
   * - N8
     - At full signal each stack's current falls as I1 I2/(I1 + I2), so at
       slow and x = 0.9 d1 falls to 55 mV and the copy ratio to 1.73
       against 1.51, and at fast the off side floors at 4.4 nA.
     - medium
     - Not fixed. At 100 mVpp x is about 0.02; the large-signal records
       (overdrive recovery, the model's limit) must show it.
     - none yet (overdrive record not built)
   * - N9
     - XM3 and XM4 were missing from the margin list; at fast with
       x = 0.5 XM4 keeps 4 mV.
     - low
     - Added to the trial's list.
     - trial's margin row: 16.4 mV to 37.8 mV over the corners
   * - N10
     - The power testbench's 10 us step cap runs over the whole 40 ms.
     - low
     - Kept in the trial: the ramp stops in the well diode at 50 us, and
       the run takes 43 s to 54 s against its 4-minute bound.
     - trial's power testbench: 449.7 nW and 4.284 uW at tt

The reviewer found the cross-gated loops sound at DC, under mismatch (a
5 mV to 15 mV offset on one side's stacks moved d1 by 9 mV to 31 mV and
latched nothing) and at start-up (every node at 0 V at slow, g1 at
181.8 mV within 1 ms), and the reference insensitive to XMVB's leakage
floor at fast (vx 155.3 mV against UT ln 201 = 156.8 mV).

7.5 Sign-off run of the trial cell
----------------------------------

A clean-clone CI run of the trial (2026-12-25, drawn cell extracted in
every instance, 26 minutes on 8 cores, 188.1 CPU minutes of testbench
time) ended with SIGNOFF PASS for mi_ota and SIGNOFF FAIL for smiquad,
because several runs gave no value where the cell of this revision gives
one. The trial is therefore not part of this revision. The table compares
the two on the figures that the trial's run gave.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (extracted)
     - Cell of this revision (CI run of a4b8d27)
     - Trial cell
   * - Least margin above 4 UT (ota testbench)
     - -84 mV at fast, low range (XM6)
     - 16.4 mV at fast (XMN5), 17.8 mV at slow, 31.5 mV at tt
   * - f0 low range, Q low range, match error at fast
     - 184.3 Hz, 0.541, 115.9 %
     - 118.7 Hz, 0.598, 37.5 %
   * - f0 ratio at tt and fast
     - 10.41 and 5.13
     - 9.67 and 8.77
   * - f0 ratio, mismatch samples at tt
     - 30 of 30, sigma 0.164
     - 27 of 30, sigma 0.48 (8.31 to 9.82)
   * - Follower static gain error at tt, slow and fast
     - -1.70 %, -3.94 %, -29.8 %
     - -1.45 %, +0.10 %, -3.48 %
   * - PSR at fast, low and high range
     - -0.4 dB and 23.0 dB
     - 19.3 dB and 25.1 dB
   * - Summer and loop margins at fast
     - no value
     - 86.0 and 63.8 degrees
   * - One OTA's gm ratio at slow, tt and fast
     - 9.46, 9.57, 18.5
     - 9.37, 8.86, 9.12
   * - Runs that gave no value
     - distortion sample 7 at slow
     - response, supply, stability and dynamic_range at slow; divider at
       fast; distortion at slow and 6 of its 10 samples; 3 response samples

Each failure was then taken apart on a copy of the trial (runs outside
the project, 2026-12-25). The table gives the cause that each run showed
and the fix that the next revision of the stack needs.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Failure
     - Cause, and the run that shows it
     - Fix
   * - Supply ramp stops in the well diode of wp1
     - Below about 0.45 V of supply at slow the d1 loop cannot raise g1 far
       enough for XM3 to sink the pair's current, so d1 rides up with vdd
       (382 mV at 3.3 ms) and then falls by about 250 mV in 150 us; BP
       follows at 453 V/s and drives wp1 through its input capacitors at
       168 V/s. The distortion deck cut to 10 ms stops at 3.829 ms on the
       drawn trial and passes with a 2 us step cap and on this revision's
       cell.
     - An 0.5/10 um NMOS diode from d1 and from d2 to vss passed the whole
       deck (d1 peaked at 260 mV); its share of the pair's current at slow
       is to be measured. 300 fF in XCC1 and XCC2 passed as well.
   * - Settling at slow
     - Solver wander at a relative tolerance of 1e-3: 20 s of settling from
       the CI run's state moved LP 6.4 mV and wp3 0.8 mV at random, while
       g1, d1, x6, vx and g6 held within 10 uV. This revision's cell
       wanders too (wp1 0.86 mV over the last half), about a third as much.
     - Judge settling on nodes that the solver resolves, or end the
       settling with a short stretch at 1e-4.
   * - f0 ratio spread under mismatch
     - The smaller copies: the seven samples under 8.9 are those whose LP
       settled more than 190 mV from VCM (correlation -0.83). Samples 24
       and 11 with the copies' area back at 100 um2 read 9.50 and 9.73
       instead of 8.31 and 8.61.
     - The copies back at about 100 um2 (N7), drawn as series devices of
       at most 10 um length.
   * - Divider testbench at fast
     - wn carries the follower's feedback, whose gain of about 70 with a
       pole near 225 Hz reads as -22 pF; wp reads 523 fF (corner 407 Hz).
     - Print wn's corner for review only, as the testbench already says.

D6 stays open, with the trial's figures as its evidence.
