# sulcus-modulator

CONFIG := signoff/sulcus.toml
CONFIG_INT1 := signoff/sulcus_int1.toml
CONFIG_SCHEMATIC := signoff/sulcus_schematic.toml
TYPICAL := tt_1p20V_27C
PYTHON ?= python3

.PHONY: all setup convert convert-schematic test pytest layout signoff pending coefficients power dump ron overload range-change crossed crossed-ota1 clean decimator flow model agree agree-start

all: convert

# whole modulator converting at typical, both ranges
convert: layout
	mkdir -p build
	signoff sim $(CONFIG) convert --corner $(TYPICAL) --at wide=0,1 -j 2 | tee build/convert_tt.log
	$(PYTHON) scripts/plot_convert.py build/signoff/sulcus.sim.convert/spec/convert doc/convert_tt.png

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Python packages of the scripts and the layout
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# first integrator drawn from the kit's PCells, extracted, its fingers merged
layout: setup
	$(PYTHON) layout/int1.py
	signoff extract layout/extract.toml sulcus_int1 --to build/extracted
	$(PYTHON) scripts/merge_fingers.py build/extracted/sulcus_int1.spice build/extracted/sulcus_int1_merged.spice
	$(PYTHON) scripts/wire_loads.py build/extracted/sulcus_int1_merged.spice --check --write build/schematic

signoff: layout
	signoff run $(CONFIG_INT1)
	signoff run $(CONFIG)
	signoff run $(CONFIG_SCHEMATIC)

pending:
	@echo "Pending items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

coefficients:
	$(PYTHON) design/coefficients.py

power:
	signoff sim $(CONFIG) power --corner $(TYPICAL)

CORNERS := tt_1p20V_27C ss_1p08V_85C ss_1p08V_m20C ff_1p32V_m20C
comma := ,
space := $(subst ,, )

# DAC charge and virtual-ground excursion of one dump, every corner, both ranges
dump:
	mkdir -p build
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) dump --corner $$corner --at wide=0,1 -j 2 || exit 1; \
	done | tee build/dump.log

# whole modulator with the schematic first integrator, every corner, both ranges
convert-schematic: layout
	mkdir -p build
	signoff sim $(CONFIG_SCHEMATIC) convert --corner $(subst $(space),$(comma),$(CORNERS)) --at wide=0,1 \
		--out build/sim_convert_schematic | tee build/convert_schematic.log

# on-resistance of the vcm switches at the slow cold corner
ron:
	signoff sim $(CONFIG) ron --corner ss_1p08V_m20C | tee build/ron.log

overload:
	signoff sim $(CONFIG) overload --corner $(TYPICAL) --at wide=0,1 -j 2 | tee build/overload.log

range-change:
	signoff sim $(CONFIG) range_change --corner $(TYPICAL) | tee build/range_change.log

# each block's shortest bench at corners that cross process, supply and passives
crossed: layout
	$(PYTHON) scripts/crossed_corners.py | tee build/crossed.log

# OTA1's loop margins in both ranges and both clock phases at the twelve crossings of tt, ss and ff
# with 1.08 and 1.32 V and -20 and 85 C, on the schematic and the extracted first integrator
crossed-ota1: layout
	mkdir -p build
	$(PYTHON) scripts/ota1_crossings.py > build/ota1_crossings.log; status=$$?; cat build/ota1_crossings.log; exit $$status

clean:
	rm -rf build

# sinc3 decimator: cocotb bench and reset test in Icarus
decimator:
	mkdir -p build
	signoff sim $(CONFIG) decimator --corner $(TYPICAL) | tee build/decimator.log

# sinc3 decimator through the stock OpenROAD flow at both Liberty corners
flow:
	mkdir -p build
	signoff sim $(CONFIG) flow --corner $(TYPICAL) | tee build/flow.log

# block simulations and the model's amplitude sweeps, every corner
model: layout
	mkdir -p build
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/sim_model_$$corner || exit 1; \
	done | tee build/model.log

# model against the whole circuit over 256 clocks of a sine, at typical
agree: layout
	mkdir -p build
	signoff sim $(CONFIG) agree --corner $(TYPICAL) --out build/sim_agree | tee build/agree.log

# agreement figure with the model started 1 mV away from the circuit's state
agree-start: agree
	$(PYTHON) scripts/agree_start.py build/sim_agree/spec/agree/$(TYPICAL) --vdd 1.2 | tee build/agree_start.log
