# ---------------------------------------------------------------------------
# Makefile  build, sign-off and tests of the Smiquad macro
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists check-netlists layout rules layout-png signoff test pending sim vcm-runs offset-run fast-mismatch crossings clean

all: check-netlists layout rules signoff

# ------------------------------------------------------------ set-up
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------ generated netlists
netlists:
	$(PYTHON) scripts/gen_cap_arrays.py cells/cap_arrays.spice
	$(PYTHON) scripts/gen_bias_bank.py
	$(PYTHON) scripts/gen_tones.py benches/tones.spi

# the committed generated netlists must equal what their scripts write
check-netlists: netlists
	git diff --exit-code -- cells/cap_arrays.spice cells/bias_bank.spice benches/tones.spi

# ------------------------------------------------------------ layout
PYTHON_EXE ?= /opt/eda/bin/python
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic exits with 0 after a Tcl error, so the old GDS is removed first and
# the new one must exist afterwards.
layout:
	rm -f build/gds/mi_ota.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/mi_ota.tcl </dev/null
	test -s build/gds/mi_ota.gds

rules:
	$(PYTHON_EXE) scripts/rules.py build/gds/mi_ota.gds mi_ota

# the layout picture of doc/
layout-png: layout
	$(PYTHON_EXE) scripts/render_layout.py build/gds/mi_ota.gds mi_ota doc/mi_ota_layout.png

# ------------------------------------------------------------ sign-off
signoff: netlists
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@$(PYTHON) scripts/bench_times.py build/signoff

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner while designing: make sim BENCH=response CORNER=tt
BENCH  ?= response
CORNER ?= tt
sim: netlists
	signoff sim signoff/smiquad.toml $(BENCH) --corner $(CORNER)

# record outside CI: a quiet VSS-referred VCM of 0.325 V on the 0.6 V and
# 0.7 V corners (second review, case 3)
vcm-runs: netlists
	signoff sim signoff/smiquad.toml supply response --corner slow,fast --at vcm=0.325 --samples 0 --out build/vcm_runs

# record outside CI: 30 mismatch seeds at the slow corner with VCM 25 mV
# high, LP and AP DC and THD at 100 mVpp (review R5 and B4)
offset-run: netlists layout
	signoff sim signoff/smiquad.toml distortion --corner slow --at vcm=0.325 --samples 30 --out build/offset_run

# record outside CI: ten mismatch seeds of the response testbench at the
# fast corner, where the stacks' conductance spread sets the weights
fast-mismatch: netlists layout
	signoff sim signoff/smiquad.toml response --corner fast --samples 10 --out build/fast_mismatch

# record outside CI: the shortest testbench of each block at the corners'
# crossings of records/crossings.toml
crossings: netlists layout
	signoff sim records/crossings.toml ota power response --samples 0 --out build/crossings

# ------------------------------------------------------------ tests
test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
