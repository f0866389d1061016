# dowlq: make qbpf is the main job, make test the tests. Each step is a target with real files.
# The tank spiral's geometry, picked by rating candidates (doc/spiral-choice.md). One place:
# the model file, the layout and the schematic's sizes follow it, and tests hold them to it.
SPIRAL   := --dout 258u --w 26u --s 2u --turns 4
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
DOWLQ    := $(VENV)/bin/dowlq
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: qbpf venv test lock models spiral-layout check-spiral extract datasheet signoff signoff-spiral signoff-qbpf check-model test-model test-search check-deembed deembed-cases deembed-doc gmid gmid-doc cells presc-load presc-margin tuning startup slow-hot-mismatch qbpf-doc cal-vectors cal cal-check cal-doc count-read benches cosim study clean

qbpf: signoff

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

test: venv
	$(PY) -m pytest -q -rxX

# Developers: rewrites the committed model after a change of SPIRAL or of the model.
models: venv
	$(DOWLQ) ind $(SPIRAL) --model models/spiral.lib

build/spiral.json: Makefile | $(VENV)/.done
	mkdir -p build
	$(PY) -m dowlq ind $(SPIRAL) --json $@ > /dev/null

spiral-layout: build/gds/spiral.gds
build/gds/spiral.gds: build/spiral.json dowlq/layout/spiral.py dowlq/inductor/geometry.py | $(VENV)/.done
	$(PY) -m dowlq.layout.spiral build/spiral.json $@

# The spiral's own layout checks: the shield under it, and one path of metal from LA to LB.
check-spiral: build/gds/spiral.gds
	$(PY) -m dowlq check layout build/gds/spiral.gds spiral
	$(PY) -m dowlq check paths build/gds/spiral.gds spiral

# The model's own checks: equation (1) against ngspice on the study's unshielded spirals, and the
# model's tests (Greenhouse sum, current sheet, pi model, crowding). The model faults name these two.
check-model: venv
	$(PY) -m dowlq check eq1

test-model: venv
	$(PY) -m pytest -q -p no:cacheprovider tests/test_greenhouse.py tests/test_sheet.py tests/test_pimodel.py \
	    tests/test_crowding.py

# De-embedding against scikit-rf on every point of the synthetic structures; the de-embedding
# fault names this.
check-deembed: venv
	$(PY) -m pytest -q -p no:cacheprovider tests/test_deembed_skrf.py

# The synthetic structures' Touchstone files from their ngspice decks (developers; a test holds
# the committed files to a rerun).
deembed-cases: venv
	$(PY) tests/cases/deembed/make_cases.py

# dowlq deembed on the synthetic structures: the generated section and plot of doc/deembed.md.
deembed-doc: venv
	$(PY) -m dowlq.deembed.section doc/deembed.md

# The gm/ID tables of both 1.2 V transistors at the three corners, and their section of doc/gmid.md.
# The sizing reads data/gmid, which only this target writes (dowlq gmid itself writes build/gmid).
# A test holds the committed tables to a rerun.
gmid: venv
	for device in sg13_lv_nmos sg13_lv_pmos; do for corner in tt slow_hot fast_cold; do \
	    $(DOWLQ) gmid $$device --corner $$corner -o data/gmid || exit 1; done; done

gmid-doc: venv
	$(PY) -m dowlq.gmid.section doc/gmid.md

# The filter core: its sizing and schematics in cells/ (a test holds them to a rerun), its tuning
# bench at fixed codes on the schematic (build/tuning, several minutes on all cores), and the
# first part of doc/datasheet-qbpf.md from them.
cells: venv
	$(DOWLQ) size qbpf --f0 2.4G --bw 100M -o cells

tuning: venv
	$(PY) -m dowlq.qbpf.tuning --record data/tuning.csv

# The PTAT reference from a supply with no initial condition: cgbias alone after a step and a ramp
# of VDD at the corners and the crossings, and the core calibrated 1 us after VDD steps up against
# the same calibration from an operating point. Writes data/startup.txt, which a test reads.
startup: venv
	$(PY) -m dowlq.qbpf.startup

# The calibration at slow_hot over 30 of the kit's mismatch samples and without mismatch: each
# sample's threshold at cap 8 from an ac over the tail codes, and its whole calibration on
# transistors with the bandwidth and gain at the codes found. Writes data/mismatch_slow_hot.txt,
# which a test reads; 32.6 minutes on 7 jobs beside a sign-off, and no test reruns it.
slow-hot-mismatch: build/cosim/qbpf_cal.so | $(VENV)/.done
	$(PY) -m dowlq.qbpf.mismatch

# The prescaler's input admittance at 2.4 GHz and the three corners, on OUTP (CAL_EN high and low)
# and OUTN. The sizing reads data/presc_load.txt, which only this target writes; a test holds it
# to a rerun.
presc-load: venv
	$(PY) -m dowlq.qbpf.presc load data/presc_load.txt

# The prescaler alone over mismatch at the three corners: the least amplitude on OUT that it divides
# and the largest that leaves DIV still, against the tank's oscillation (data/tuning.csv) and noise.
# Writes data/presc_margin.txt; about 6 minutes on 4 cores, and no test reruns it.
presc-margin: venv
	$(PY) -m dowlq.qbpf.presc margin data/presc_margin.txt

qbpf-doc: venv
	$(PY) -m dowlq.qbpf.section doc/datasheet-qbpf.md

# The calibration state machine: the model's vectors (a test holds them to a rerun), the Icarus
# run against them with lint and coverage, and the vectors section of doc/calibration.md.
cal-vectors: venv
	$(PY) -m dowlq.cal.model tests/cases/cal

cal: venv
	$(PY) -m dowlq.cal.icarus --coverage

cal-check: venv
	$(PY) -m dowlq.cal.icarus

cal-doc: venv
	$(PY) -m dowlq.cal.icarus --doc doc/calibration.md

# DIV's edge count read on REF, as the kit's gates: the free-running counters of 5a5e178 and
# rtl/div_count.v synthesized by benches/count_read/synth.tcl, transistor transients at tt and
# slow_hot on two cores (about an hour), and the cap search drawn with the read errors found.
# Writes data/count_read.txt; no test reruns it.
count-read: venv
	$(PY) -m dowlq.cal.countread

# The qbpf sign-off decks from benches/qbpf.sp.j2 (a test holds them to a rerun).
benches: venv
	$(PY) -m dowlq.qbpf.benches

# The same RTL as a Verilator library for ngspice's d_cosim, built by ngspice's vlnggen script in
# build/cosim (it leaves its work folder there). vlnggen exits 0 when Verilator or g++ fails, so the
# old library is removed first and the new one must exist at the end.
COSIM_RTL := rtl/qbpf_cal.v rtl/div_count.v rtl/ripple10.v

cosim: build/cosim/qbpf_cal.so
build/cosim/qbpf_cal.so: $(COSIM_RTL)
	rm -rf build/cosim/qbpf_cal_obj_dir $@
	mkdir -p build/cosim
	cd build/cosim && ngspice -n vlnggen -- --top-module qbpf_cal $(addprefix $(CURDIR)/,$(COSIM_RTL))
	test -f $@ && test -f build/cosim/qbpf_cal_obj_dir/inputs.h && test -f build/cosim/qbpf_cal_obj_dir/outputs.h

# The search's own limits and ranking; the search's fault names this.
test-search: venv
	$(PY) -m pytest -q -p no:cacheprovider tests/test_search.py -k "limit or rank"

# The geometry study's spirals rated over the bare substrate, and the spiral search's runs: the two
# generated sections of doc/inductor-study.md.
study: venv
	$(PY) -m dowlq.inductor.study doc/inductor-study.md
	$(PY) -m dowlq.inductor.searchdoc doc/inductor-study.md

extract: build/extracted/spiral.spice
build/extracted/spiral.spice: build/gds/spiral.gds cells/spiral.spice dowlq/extract/cell.py | $(VENV)/.done
	$(PY) -m dowlq.extract.cell build/gds/spiral.gds spiral cells/spiral.spice $@

# The datasheet's sweep section and plot, from the extracted spiral at the three corners.
# Developers run make datasheet after a change of the spiral; signoff's rebuilt check holds the
# committed section equal to the copy that build/datasheet/ gets.
SWEEP_IN := build/extracted/spiral.spice --gds build/gds/spiral.gds --rating build/spiral.json
SWEEP_BY := build/extracted/spiral.spice build/gds/spiral.gds build/spiral.json dowlq/inductor/datasheet.py \
            benches/lq_sweep.sp models/spiral.lib signoff/spiral.limits.toml

datasheet: $(SWEEP_BY) | $(VENV)/.done
	$(PY) -m dowlq.inductor.datasheet $(SWEEP_IN) doc/datasheet-spiral.md doc/datasheet-spiral.png

build/datasheet/datasheet-spiral.md: doc/datasheet-spiral.md $(SWEEP_BY) | $(VENV)/.done
	mkdir -p build/datasheet
	cp doc/datasheet-spiral.md $@
	$(PY) -m dowlq.inductor.datasheet $(SWEEP_IN) $@ build/datasheet/datasheet-spiral.png

# SIGNOFF OPEN exits 0 only when everything that failed is in signoff/pending.
signoff: signoff-spiral signoff-qbpf

signoff-spiral: check-spiral build/datasheet/datasheet-spiral.md build/gds/spiral.gds build/extracted/spiral.spice models/spiral.lib
	signoff run signoff/spiral.toml

# The filter core on its schematic until its layout exists: the calibration runs in the benches
# through d_cosim. Rows that need the layout are in signoff/pending.
signoff-qbpf: build/cosim/qbpf_cal.so build/gds/spiral.gds build/extracted/spiral.spice models/spiral.lib | $(VENV)/.done
	signoff run signoff/qbpf.toml

# Developers only: copies the specification's lock in. CI never calls it.
# -c compares content: rsync's quick check by size and time skipped a changed file of equal size.
lock:
	rsync -rlc --exclude pending ../shared/lock/ .

clean:
	rm -rf build
