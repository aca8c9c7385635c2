CONFIG = signoff/tahbias.toml
CORNER = tt
BENCHES = sparam compress curve burst burst_low pdown
DRAWN = out_pair pd_sw bias_gen
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all test signoff lock lock-copy layout crossings backoff-fast-hot model model-bench records datasheet schematic $(BENCHES)
.SECONDARY:

all: test model layout

# one bench at one corner, schematic, no mismatch samples
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

test:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# behavioural model, compiled with OpenVAF
model: build/model/tahbias_pa.osdi

build/model/tahbias_pa.osdi: model/tahbias_pa.va
	mkdir -p build/model
	openvaf $< -o $@

# the model bench at one corner
model-bench: model
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# long records on the model at every corner, with the transistor runs at tt, outside CI
RECORD_CORNERS = tt,slow_cold,slow_hot,fast_cold,fast_hot
records: model layout
	-signoff sim benches/records.toml records --corner $(RECORD_CORNERS) --samples 0 -j 3 --out build/records
	python3 benches/records_doc.py build/records/spec/records doc/records

# layouts: one Magic script a block, then the resistor implant layers that Magic leaves out;
# the extraction is then written with the fingers of each MOS merged, for simulation speed
layout: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds layout/merge_fingers.py
	mkdir -p build/merged
	signoff extract -j 2 layout/extract.toml $*
	$(PYTHON_EXE) layout/merge_fingers.py build/extracted/$*.spice $@

build/gds/%.gds: layout/%.tcl layout/fix_gds.py
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	$(PYTHON_EXE) layout/fix_gds.py $@

# crossings of the ranges, outside CI, recorded in doc/notes/crossings.md
CROSSINGS = ss_cold,ff_hot_low,ss_bcs_hot,ff_wcs_cold
crossings: layout
	signoff sim benches/crossings.toml out_pair bias_gen pd_sw sparam compress --corner $(CROSSINGS) --samples 0 --out build/crossings

# ten mismatch samples of the back-off share at fast_hot, outside CI for their 35 core-minutes;
# recorded in doc/notes/backoff_share.md
backoff-fast-hot: model layout
	signoff sim benches/backoff.toml compress --corner fast_hot --samples 10 -j 4 --out build/backoff_fast_hot

# datasheet plots and tables from the last whole sign-off (make signoff) and a schematic run
SCHEMATIC = build/schematic/spec
datasheet:
	python3 benches/plots.py build/signoff/tahbias/spec doc/img
	python3 benches/datasheet.py build/signoff/tahbias/spec $(SCHEMATIC) doc/datasheet.md

# the same benches on the schematics, for the datasheet's schematic column
schematic:
	signoff sim $(CONFIG) sparam compress burst burst_low pdown --schematic --samples 10 --out build/schematic

# the locked rows and corners are copied in from beside the project, never edited, and committed
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# compares the copied rows and corners with the shared lock
lock:
	signoff lock

# VDD rising over 1 us with VDD_LOGIC and EN high, every corner, outside CI (doc/notes/power_order.md)
.PHONY: power-order-ramp
power-order-ramp: layout
	-signoff sim benches/power_order.toml power_order_ramp --corner $(RECORD_CORNERS) --samples 0 -j 2 --out build/power_order_ramp
