# prairie-lna

PYTHON_SYS ?= /usr/bin/python3
VENV       := .venv
PY         := $(VENV)/bin/python
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH      ?= sp
CORNER     ?= tt_27C_1v20
export TMPDIR := /tmp

.PHONY: all test pytest signoff sim fom venv pending times clean crossings layouts pictures curves noise-split model-records pad wires
# built layouts and extractions are kept: signoff reads them
.SECONDARY:
all: venv signoff

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: venv layouts
	$(PY) -m pytest -q tests

# Every configuration, whole; a failing one stops make with its exit code. The flow's routed lna_seq
# (bench flow, reset test on its netlist) and its cosimulation build (bench chain) come first.
signoff: venv layouts flow cosim
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items; each is still run and printed)"; cat signoff/pending

# Wall time of the long transients at each corner in the last signoff run, from the deck's writing to the
# log's last line (review R11). signoff runs the corners side by side, so these are times under load.
times:
	@echo "== bench wall times in the last signoff run (corners run side by side)"
	@for b in chain det step wake stress p1db p1db_bypass; do for c in tt_27C_1v20 ss_85C_1v08 ss_m40C_1v08 ff_m40C_1v32 ff_85C_1v08; do \
	  d=build/signoff/prairie_lna/spec/$$b/$$c; \
	  [ -f $$d/run.sp ] && [ -f $$d/run.log ] || { case $$b in p1db*) [ $$c != tt_27C_1v20 ] && continue;; esac; \
	    echo "bench $$b at $$c: no run in the last signoff run" >&2; exit 1; }; \
	  awk -v a=$$(stat -c %.1Y $$d/run.sp) -v b=$$(stat -c %.1Y $$d/run.log) -v n="$$b $$c" \
	    'BEGIN { printf "%s: %.0f s\n", n, b - a }'; done; done

test: pytest signoff times pending

sim: venv
	signoff sim signoff/prairie_lna.toml $(BENCH) --corner $(CORNER)

fom: venv
	$(PY) -m sizing.fom

clean:
	rm -rf build

# Layouts: each script takes its sizes from design/NAME.spice
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_LIB   := layout/primitives.py layout/spice_sizes.py layout/rules.py layout/floorplan.py
DRAWN        := lna_core lna_bias lna_det lna_mux
layouts: $(DRAWN:%=build/merged/%.spice)
# The kit's PyCell library writes and removes scratch modules in the temp folder, so two layouts built at
# once (the faults' builds run side by side) each get a folder of their own.
build/layout/%.gds: layout/%.py design/%.spice $(LAYOUT_LIB)
	mkdir -p build/layout build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<

# Magic's extraction, one device per finger, then the fingers that share all four nets merged
build/extracted/%.spice: build/layout/%.gds signoff/%.toml design/%.spice
	signoff extract signoff/$*.toml $*
build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py | venv
	mkdir -p build/merged
	$(PY) -m layout.merge_fingers $< $@

# The drawn blocks' wire loads for the schematic runs (sp_schematic), regenerated from their extraction
# and committed
wires: layouts
	@for c in $(DRAWN); do $(PY) design/wires/from_extraction.py build/extracted/$$c.spice design/$$c.spice \
	  design/wires/$$c.spice || exit 1; done

# Crossings beyond the five corners, outside CI: the verdicts of `signoff run` on the crossings
# configuration, then each bench's figures at each crossing, on the extracted blocks (doc/crossings.md)
CROSSING_CONFIG  := crossings/prairie_lna.toml
CROSSING_BENCHES ?= sp noise lna_bias lna_det mux bias_read sp_bypass noise_bypass step wake pd
crossings: venv layouts
	-signoff run $(CROSSING_CONFIG) --only spec -v
	@for b in $(CROSSING_BENCHES); do \
	  for c in $$(sed -n 's/^name = "\(.*_[0-9]v[0-9]*.*\)"/\1/p' $(CROSSING_CONFIG)); do \
	    signoff sim $(CROSSING_CONFIG) $$b --corner $$c --out build/crossings/$$b-$$c | grep " $$c: " || exit 1; \
	  done; done

# The bond pad's capacitance to vss for benches/rf_pad.spice: the kit's bondpad PCell drawn over tied
# substrate and extracted by Magic (the kit's bondpad SPICE model is empty)
pad: build/layout/pad_cap.gds
	signoff extract layout/pad_cap.toml pad_cap
	@sed -n 's/^Cw[0-9]* pad vss \(.*\)/pad_cap_f = \1/p' build/extracted/pad_cap.spice | grep . \
	  || { echo "pad: no capacitance from pad to vss in build/extracted/pad_cap.spice" >&2; exit 1; }
build/layout/pad_cap.gds: layout/pad_cap.py layout/primitives.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<

# Layout pictures in doc/, made by layout/picture.py from the built GDS and committed
pictures: $(DRAWN:%=doc/%.png) doc/lna_seq.png
doc/lna_seq.png: build/flow/results/ihp-sg13g2/lna_seq/base/6_final.odb layout/picture.py | venv
	PDK_ROOT=$(PDK_ROOT) $(PY) -m layout.picture build/flow/results/ihp-sg13g2/lna_seq/base/6_final.gds $@
doc/%.png: build/layout/%.gds layout/picture.py | venv
	PDK_ROOT=$(PDK_ROOT) $(PY) -m layout.picture $< $@

# The datasheet's typical curves, from the bench output of the last `make` (signoff run), committed
curves: venv
	$(PY) -m rfpost.curves build/signoff/prairie_lna/spec doc

# Noise contributions at 2.44 GHz, at typical and at the noisiest corner (datasheet)
noise-split: venv layouts
	@for c in tt_27C_1v20 ss_85C_1v08; do \
	  signoff sim signoff/prairie_lna.toml noise_split --corner $$c --out build/noise_split/$$c | grep "nf" || exit 1; done

# lna_seq through the kit's OpenROAD flow (flow/run.sh); a changed input reruns it from synthesis
FLOW_RESULTS := build/flow/results/ihp-sg13g2/lna_seq/base
.PHONY: flow
flow: $(FLOW_RESULTS)/6_final.odb
$(FLOW_RESULTS)/6_final.odb: flow/run.sh flow/config.mk flow/constraint.sdc flow/pdn.tcl rtl/lna_seq.sv
	rm -rf build/flow
	bash flow/run.sh

# Gain screen outside CI, on the built layouts: the screen bench at every corner of
# its configuration with fixed-seed mismatch samples, a corner a job (make -j8 screen), then the fit and
# the limits in doc/screen.md and the recorded law in screen/law.toml, which row screen_law reads.
# signoff sim exits 1 when a sample misses a gain row, and such a die belongs in the spread, so only a
# worse status stops here; rfpost.screen refuses a run without figures.
SCREEN_CONFIG  := screen/prairie_lna.toml
SCREEN_SAMPLES := 20
SCREEN_CORNERS := $(shell sed -n 's/^name = "\(.*_27C_1v20.*\)"/\1/p' $(SCREEN_CONFIG))
.PHONY: screen
screen: $(SCREEN_CORNERS:%=build/screen/%/done) | venv
	$(PY) -m rfpost.screen record $(SCREEN_CONFIG) build/screen doc/screen.md screen/law.toml --samples $(SCREEN_SAMPLES)
build/screen/%/done: $(SCREEN_CONFIG) benches/screen.sp design/lna_afe.spice design/ind_q10.spice design/lna_mux.spice | layouts
	mkdir -p build/screen
	signoff sim $(SCREEN_CONFIG) screen --corner $* --samples $(SCREEN_SAMPLES) -j 1 --out build/screen/$* \
	  > build/screen/$*.log 2>&1; status=$$?; tail -3 build/screen/$*.log; [ $$status -le 1 ]
	touch $@

# lna_seq's synthesised netlist (the flow's 1_2_yosys.v) with the kit's cell models, compiled for ngspice's
# d_cosim in the chain bench. Icarus prints a "sorry" for each edge-sensitive ifnone path of the cells'
# specify blocks, which it does not use, so its messages go to the log.
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
.PHONY: cosim
cosim: build/seq/lna_seq_cosim.vvp
build/seq/lna_seq_cosim.vvp: tb/lna_seq_cosim.sv $(FLOW_RESULTS)/6_final.odb
	mkdir -p build/seq
	iverilog -g2012 -s lna_seq_cosim -o $@ tb/lna_seq_cosim.sv $(FLOW_RESULTS)/1_2_yosys.v \
	  $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v 2> build/seq/lna_seq_cosim.log \
	  || { cat build/seq/lna_seq_cosim.log; exit 1; }

# The model's long records, outside CI: one and two tones (2.44, 2.46 GHz) over a power sweep, in Icarus at
# the model's defaults (the model bench at tt_27C_1v20), tabulated in doc/model_records.md with a plot.
# The sweep stops at -5 dBm, just past the cubic's 1 dB point (about -6 dBm at the defaults): further up a cubic turns
# over, where no amplifier does.
MODEL_LEVELS := -40 -35 -30 -25 -20 -15 -10 -5
MODEL_RUNS   := build/model_records
model-records: doc/model_records.md
doc/model_records.md: model/lna_model.sv tb/lna_model_tones.sv rfpost/model.py | venv
	rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -o $(MODEL_RUNS)/tones.vvp model/lna_model.sv tb/lna_model_tones.sv
	@for p in $(MODEL_LEVELS); do \
	  vvp -n $(MODEL_RUNS)/tones.vvp +pin_dbm=$$p +tones=2 +record=$(MODEL_RUNS)/two_$$p.csv \
	    +params=$(MODEL_RUNS)/params.txt > $(MODEL_RUNS)/two_$$p.log || exit 1; \
	  vvp -n $(MODEL_RUNS)/tones.vvp +pin_dbm=$$p +tones=1 +record=$(MODEL_RUNS)/one_$$p.csv \
	    > $(MODEL_RUNS)/one_$$p.log || exit 1; done
	$(PY) -m rfpost.model records $(MODEL_RUNS) doc/model_tones.png > $@
