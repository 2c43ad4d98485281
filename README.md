# Smiquad

Smiquad is a voltage-mode universal gm-C biquad hard macro for IHP SG13G2. One
differential input drives five simultaneous outputs, low-pass (LP), high-pass
(HP), band-pass (BP), band-stop (BS) and all-pass (AP), with a natural
frequency of 100 Hz or 1 kHz set by the RANGE pin and a Q of 0.707. It runs
from 0.6 V to 0.7 V between 0 °C and 70 °C on a few hundred nanowatts (the
low range does not yet meet its rows at the hot end; see the pending list),
for the low-rate pressure, inertial and biopotential channels of a
sensor-hub chip.

Every transconductor is one three-input bulk-driven OTA cell (MI-OTA). Each
input reaches the bulk of a weak-inversion PMOS pair through an equal
cap_cmim divider, compensated by a stack of back-to-back pseudo-resistors
so that it passes DC with the same weight as the signal, so one cell adds
and subtracts three voltages with no resistor and no extra current ("A Novel
Low-Power Mixed-Mode Universal Filter Design Using Multiple-Input Operational
Transconductance Amplifiers", Technologies 2026, section 2.1).

```
 VINP,VINN --> gm6 --+-- VI --> gm3 -- HP --> gm2,C2 -- BP --> gm1,C1 -- LP
               follower|        VI-BP-LP  |   integrator   |   integrator  |
                       |          ^  ^    +--> HP          |               +--> LP
                       |          |  +------ BP -----------+--> BP         |
                       |          +--------- LP ---------------------------+
                       +--> gm4 --> BS = VI - BP
                       +--> gm5 --> AP = VI - 2 BP
 IREF, RANGE --> bias_bank --> IB1..IB6 (x1 or x10), VBG
```

## Results

The figures below come from the clean-clone CI run of commit a4b8d27 on
2026-12-25 (`.ci/run`, which runs `signoff run` on both configurations),
with the drawn MI-OTA's extracted netlist in every instance and the bias
bank as its schematic ("extracted" below). "No value" means the run gave
none; the reason is on the pending list. The corners are tt (0.65 V,
27 °C), slow (ss, 0.6 V, 0 °C) and fast (ff, 0.7 V, 70 °C).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| f0, low range | 65 Hz to 135 Hz | 97.4 Hz | 102.5 Hz | 184.3 Hz (missed) |
| f0, high range | 650 Hz to 1350 Hz | 1014 Hz | 982 Hz | 946 Hz (met) |
| f0 ratio | 9.5 to 10.5 | 10.41 | 9.58 | 5.13 (missed) |
| f0 ratio, 30 mismatch samples, 3 sigma | 9.2 to 10.8 | 30 samples from 10.16 to 10.90, 3 sigma 9.95 to 10.94 (missed) | | |
| Q, low range | 0.601 to 0.813 | 0.701 | 0.698 | 0.541 (missed) |
| Q, high range | 0.601 to 0.813 | 0.699 | 0.699 | 0.713 (met) |
| Five responses against one ideal biquad, typical | 10 % at most | 7.48 % (met) | | |
| Five responses, every corner | 15 % at most | 7.48 % | 8.43 % | 115.9 % (missed) |
| Divider corner (out of reach, locked) | 0.1 Hz at most | 10.7 Hz | 0.37 Hz | 428 Hz |
| THD at 100 mVpp, low range | 1 % at most | 0.33 % | 0.17 % | 1.22 % (missed) |
| THD at 100 mVpp, high range | 1 % at most | 0.15 % | 0.30 % | 0.13 % (met) |
| PSR, low range | 30 dB at least | 24.7 dB | 26.8 dB | -0.4 dB (missed) |
| PSR, high range | 30 dB at least | 24.5 dB | -4.6 dB | 23.0 dB (missed) |
| PSR, 10 mismatch samples each | 30 dB at least | 9.9 to 25.3 dB and 9.5 to 25.2 dB (missed) | | |
| Dynamic range, low range | 40 dB at least | 35.0 dB | 35.1 dB | no value (missed) |
| Quiescent power, low range | 500 nW at most | 448 nW (met) | | |
| Quiescent power, high range | 5 µW at most | 4.25 µW (met) | | |
| Follower and summer phase margin | 60° at least | 85.6° | 85.8° | no value (missed) |
| Filter loop phase margin | 45° at least | 64.0° | 64.0° | no value (missed) |
| Model f0 against the transistor filter | 5 % at most | not built | | |
| DC over in-band weight of every input (own row) | 0.85 to 1.15 | 1.10 to 1.13 | 1.10 to 1.14 | 1.08 to 1.12 (met) |
| Follower static gain error at ±50 mV (own row) | ±2 % | -1.70 % | -3.94 % (missed) | -29.8 % (missed) |
| One MI-OTA's gm at 10 Iset over Iset (own row) | 9.5 to 10.5 | 9.57 | 9.46 (missed) | 18.5 (missed) |
| LP DC offset, 10 samples at slow, 3 sigma (own row) | ±100 mV | | sample 7 no value, 9 from -158 to +189 mV (missed) | |
| THD under mismatch, 10 samples at slow (own row) | 1 % at most | | worst 16.3 % (missed) | |
| Q at typical, low range (own row) | 0.601 to 0.813 | 0.701 (met) | | |

The filter meets its function rows (f0, ratio, Q, match, THD) at the tt
corner (27 °C) and the slow corner (0 °C) in both ranges, and at the fast
corner in the high range. At 70 °C the low range fails its function rows at
every process, the f0 ratio fails at tt from 40 °C up, and the high range's
match fails narrowly at ss with 0.6 V (pending list). Each MI-OTA input's
pseudo-resistor is a stack of three back-to-back lv PMOS pairs, each pair
in an n-well of its own tied to its common drain, sized so that every
input's weight on its bulk node is the same at DC as in band (1.08 to 1.14
of it at every corner). The bulk nodes therefore follow their inputs at
every frequency and settle with time constants of 0.45 s at slow, 15 ms at
tt and 0.4 ms at fast (divider testbench), where the single pseudo-resistor
left them to the input pair's junctions (design notes 33 and 42). Every one
of the 30 response mismatch samples and of the 10 + 10 supply samples gives
a figure. The fast corner's low range and most supply-rejection figures
are set by the second fault of the corner runs, the NMOS copies leaving
saturation (design review D6), which is the next revision of the cell.
One MI-OTA at tt (ota testbench, extracted, same CI run) has 9.15 nS at
Iset and 87.5 nS at 10 Iset, with 1.11 mVrms of input noise from 1 Hz to
200 Hz.

The drawn MI-OTA (layout/mi_ota.tcl, 166.9 µm by 92.2 µm) passes the kit's
DRC and an LVS match in `signoff run signoff/mi_ota.toml`, whose row, the
input follower's phase margin at every corner in both ranges, is met:

![MI-OTA layout](doc/mi_ota_layout.png)

That CI run took 25 minutes on 8 cores (SIGNOFF PASS for mi_ota, SIGNOFF
OPEN for smiquad, 256 tests passed). Its testbenches summed 179.3 CPU
minutes against the budget of 200 (design note 47); two later
clean-clone runs of the same testbenches summed 208.2 and 211.6, over it
(design note 51).
Extraction gives one device a finger, so each MI-OTA is 112 PSP devices,
eight of them shorted dummies at the ends of the divider rows, and a
layout with fewer, wider fingers does not serve, because the kit model's
current falls for lv PMOS fingers wider than about 15 µm (design note 38).
`scripts/bench_times.py` prints each testbench's run time and their sum at
the end of the sign-off.

The open rows, with their best figures and reasons, are listed in
`signoff/pending`, which CI prints at the end of every run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.6 V to 0.7 V |
| VCM | input | signal reference from the host: a quiet voltage referenced to VSS, 0.300 V to 0.350 V (0.325 V serves every supply), with ripple against VSS under 0.1 mVrms from DC to 10 kHz; it draws leakage only. A divider from VDD does not serve: LP follows VCM below f0, so such a VCM carries half the supply ripple to LP. |
| IREF | input | reference current sourced into the pin, 10 nA nominal |
| RANGE | input | static CMOS level, low for f0 = 100 Hz, high for 1 kHz |
| VINP, VINN | input | differential signal about VCM, capacitive input |
| LP, HP, BP, BS, AP | output | single-ended about VCM, for a capacitive load of 0.5 pF at most and no resistive load |

## Use

Two commands do all the set-up on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make setup all` | installs the Python packages, regenerates the generated netlists, checks them against the committed ones, and runs `signoff run` on each configuration in `signoff/` |
| `make setup test` | installs the Python packages and runs the measurement tests (pytest) |

`.ci/run` runs both and prints `signoff/pending`. `make all` also builds the
MI-OTA layout into build/gds (Magic), checks it with scripts/rules.py, and
signs it off with signoff/mi_ota.toml. While designing, `make sim
BENCH=response CORNER=tt` runs one testbench at one corner, and `make
layout-png` redraws doc/mi_ota_layout.png. Records outside CI: `make
vcm-runs` (supply and response with VCM at 0.325 V on the 0.6 V and 0.7 V
corners), `make offset-run` (30 mismatch seeds at slow with VCM at 0.325 V),
`make fast-mismatch` (10 mismatch seeds of the response testbench at fast)
and `make crossings` (each block's shortest testbench at the crossings of
records/crossings.toml); their results are in doc/design_review.rst.

The project needs the sign-off command `signoff`, with ngspice and the IHP
SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

## Files

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `cells/mi_ota.spice` | three-input bulk-driven OTA cell |
| `cells/bias_bank.spice` | mirror bank, RANGE decoder and VBG replica servo (generated by `scripts/gen_bias_bank.py`) |
| `cells/smiquad.spice` | top level, well diodes sized from the drawn wells, and the wire loads between the cells |
| `layout/mi_ota.tcl` | MI-OTA layout, a Magic Tcl script on the kit's device generators |
| `scripts/rules.py` | own check of LU.b and the wide-line spacing rules on the built GDS |
| `records/` | the crossing corners (records/crossings.toml) |
| `cells/cap_arrays.spice` | C1 and C2 unit arrays (generated by `scripts/gen_cap_arrays.py`) |
| `benches/` | ngspice testbenches, one per row group, the OTA block testbench, and their post-processing (`benches/tones.spi` generated by `scripts/gen_tones.py`) |
| `measure/` | measurements in Python (numpy, scipy), tested in `tests/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review record |
