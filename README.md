# Smiquad

Smiquad is a voltage-mode universal gm-C biquad hard macro for IHP SG13G2. One
differential input drives five simultaneous outputs, low-pass (LP), high-pass
(HP), band-pass (BP), band-stop (BS) and all-pass (AP), with a natural
frequency of 100 Hz or 1 kHz set by the RANGE pin and a Q of 0.707. It runs
from 0.6 V to 0.7 V between 0 °C and 70 °C on a few hundred nanowatts, for
the low-rate pressure, inertial and biopotential channels of a sensor-hub
chip.

Every transconductor is one three-input bulk-driven OTA cell (MI-OTA). Each
input reaches the bulk of a weak-inversion PMOS pair through an equal
cap_cmim divider with a back-to-back pseudo-resistor, so one cell adds and
subtracts three voltages with no resistor and no extra current ("A Novel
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

The figures below come from the clean-clone CI run of commit cabb79c on
2026-12-25 (`.ci/run`, which runs `signoff run signoff/smiquad.toml`), with
the drawn MI-OTA's extracted netlist in every instance and the bias bank as
its schematic ("extracted" below), gmin at 1e-17 S (design note 32) and the
settling runs at a relative tolerance of 1e-3 (design note 37).
"No value" means the run gave none; the reason is on the pending list. The
corners are tt (0.65 V, 27 °C), slow (ss, 0.6 V, 0 °C) and fast (ff, 0.7 V,
70 °C).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| f0, low range | 65 Hz to 135 Hz | 99.2 Hz | no value | 269 Hz (missed) |
| f0, high range | 650 Hz to 1350 Hz | 996 Hz | no value | 963 Hz |
| f0 ratio | 9.5 to 10.5 | 10.04 | no value | 3.58 (missed) |
| f0 ratio, 30 mismatch samples, 3 sigma | 9.2 to 10.8 | 25 samples from 2.02 to 28.6, 5 with no value (missed) | | |
| Q, low range | 0.601 to 0.813 | 0.671 | no value | 0.710 |
| Q, high range | 0.601 to 0.813 | 0.701 | no value | 0.686 |
| Five responses against one ideal biquad, typical | 10 % at most | 7.6 % (met) | | |
| Five responses, every corner | 15 % at most | 7.6 % | no value | 99.5 % (missed) |
| Divider corner | 0.1 Hz at most | 0.43 Hz (missed) | 0.025 Hz | 39.3 Hz (missed) |
| THD at 100 mVpp, low range | 1 % at most | 0.49 % | 0.18 % | 17.9 % (missed) |
| THD at 100 mVpp, high range | 1 % at most | 0.14 % | 0.29 % | 0.28 % (met) |
| PSR, low range | 30 dB at least | 9.3 dB (missed) | no value | -1.0 dB (missed) |
| PSR, high range | 30 dB at least | 11.4 dB (missed) | no value | 8.1 dB (missed) |
| PSR, 10 mismatch samples each | 30 dB at least | 8 samples, -7.6 to 36.1 dB and -8.8 to 30.2 dB, 2 with no value (missed) | | |
| Dynamic range, low range | 40 dB at least | 35.6 dB (missed) | no value | no value |
| Quiescent power, low range | 500 nW at most | 448 nW (met) | | |
| Quiescent power, high range | 5 µW at most | 4.25 µW (met) | | |
| Follower and summer phase margin | 60° at least | 85.6° | no value | no value |
| Filter loop phase margin | 45° at least | 64.0° | no value | no value |
| Model f0 against the transistor filter | 5 % at most | not built | | |
| Follower static gain error at ±50 mV (own row) | ±2 % | +177.2 % (missed) | -42.1 % (missed) | -66.6 % (missed) |
| One MI-OTA's gm at 10 Iset over Iset (own row) | 9.5 to 10.5 | 10.07 | 9.45 | 45.1 (missed) |
| LP DC offset, 10 samples at slow, 3 sigma (own row) | ±100 mV | | 236 mV (missed) | |
| THD under mismatch, 10 samples at slow (own row) | 1 % at most | | worst 14.0 % (missed) | |
| Q at typical, low range (own row) | 0.601 to 0.813 | 0.671 (met) | | |

At tt the filter does its job: the five responses in both ranges match one
ideal biquad within 7.6 %, on 448 nW in the low range and 4.25 µW in the
high range. At slow the filter works for the first second after power-up
(THD 0.18 %) and then drifts over minutes away from VCM, and at fast it
sits off VCM from the start. Both have one cause: the input pair's source,
drain and degeneration junctions hold 70 % to 87 % of each bulk node's DC
conductance, so the bulk nodes' DC follows the pair's own nodes more than
the inputs (design note 33, with three recorded attempts on the
pseudo-resistors). This, the mismatch offsets and the supply rejection are
described in doc/design_notes.rst (notes 21 to 41) and
doc/design_review.rst. One MI-OTA
at tt (ota testbench, extracted, same CI run) has 8.55 nS at Iset and 86.1 nS at
10 Iset, with 1.06 mVrms of input noise from 1 Hz to 200 Hz.

The drawn MI-OTA (layout/mi_ota.tcl, 164 µm by 93.6 µm) passes the kit's
DRC and an LVS match in `signoff run signoff/mi_ota.toml`, whose row, the
input follower's phase margin at every corner in both ranges, is met:

![MI-OTA layout](doc/mi_ota_layout.png)

That CI run took 107 minutes on 8 cores (SIGNOFF PASS for mi_ota, SIGNOFF
OPEN for smiquad, 165 tests passed), against CI's aim of 30 minutes. The
30 mismatch samples of the response testbench set it: each settles its
bulk nodes for about 20 s of simulated time in both ranges and takes 8 to
26 minutes, and four ended at their 30-minute bound while settling (design
notes 34 to 37 and 41). Extraction gives one device a finger, so each
MI-OTA is 80 PSP devices, and a layout with fewer, wider fingers does not
serve, because the kit model's current falls for lv PMOS fingers wider
than about 15 µm (design note 38).
`scripts/bench_times.py` prints each testbench's run time at the end of the
sign-off.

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
corners), `make offset-run` (30 mismatch seeds at slow with VCM at 0.325 V)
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
