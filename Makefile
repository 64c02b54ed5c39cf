# prairie-lna

PYTHON_SYS ?= /usr/bin/python3
VENV       := .venv
PY         := $(VENV)/bin/python
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH      ?= sp
CORNER     ?= tt_27C_1v20
export TMPDIR := /tmp

.PHONY: all test pytest signoff sim fom venv pending times clean crossings layouts pictures
# built layouts and extractions are kept: signoff reads them
.SECONDARY:
all: venv signoff

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: venv
	$(PY) -m pytest -q tests

# Every configuration, whole; a failing one stops make with its exit code.
signoff: venv layouts
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items; each is still run and printed)"; cat signoff/pending

# Wall time of the long transients at each corner in the last signoff run, from the deck's writing to the
# log's last line (review R11). signoff runs the corners side by side, so these are times under load.
times:
	@echo "== bench wall times in the last signoff run (corners run side by side)"
	@for b in chain det p1db; do for c in tt_27C_1v20 ss_85C_1v08 ss_m40C_1v08 ff_m40C_1v32 ff_85C_1v08; do \
	  d=build/signoff/prairie_lna/spec/$$b/$$c; \
	  [ -f $$d/run.sp ] && [ -f $$d/run.log ] || { [ $$b = p1db ] && [ $$c != tt_27C_1v20 ] && continue; \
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
LAYOUT_LIB   := layout/spice_sizes.py layout/rules.py layout/floorplan.py
DRAWN        := lna_core lna_bias lna_det
layouts: $(DRAWN:%=build/merged/%.spice)
build/layout/%.gds: layout/%.py design/%.spice $(LAYOUT_LIB)
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<

# Magic's extraction, one device per finger, then the fingers that share all four nets merged
build/extracted/%.spice: build/layout/%.gds signoff/%.toml design/%.spice
	signoff extract signoff/$*.toml $*
build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py | venv
	mkdir -p build/merged
	$(PY) -m layout.merge_fingers $< $@

# Crossings beyond the five corners, outside CI: the verdicts of `signoff run` on the crossings
# configuration, then each bench's figures at each crossing, on the extracted blocks (doc/crossings.md)
CROSSING_CONFIG  := crossings/prairie_lna.toml
CROSSING_BENCHES ?= sp noise lna_bias lna_det mux bias_read
crossings: venv layouts
	-signoff run $(CROSSING_CONFIG) --only spec -v
	@for b in $(CROSSING_BENCHES); do \
	  for c in $$(sed -n 's/^name = "\(.*_[0-9]v[0-9]*.*\)"/\1/p' $(CROSSING_CONFIG)); do \
	    signoff sim $(CROSSING_CONFIG) $$b --corner $$c --out build/crossings/$$b-$$c | grep " $$c: " || exit 1; \
	  done; done

# Layout pictures in doc/, made by layout/picture.py from the built GDS and committed
pictures: $(DRAWN:%=doc/%.png)
doc/%.png: build/layout/%.gds layout/picture.py | venv
	PDK_ROOT=$(PDK_ROOT) $(PY) -m layout.picture $< $@
