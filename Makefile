# sulcus-modulator

CONFIG := signoff/sulcus.toml
TYPICAL := tt_1p20V_27C
PYTHON ?= python3

.PHONY: all convert test pytest signoff pending coefficients power ron clean

all: convert

# whole modulator converting at typical, both ranges
convert:
	signoff sim $(CONFIG) convert --corner $(TYPICAL) --at wide=0,1 | tee build/convert_tt.log
	$(PYTHON) scripts/plot_convert.py build/signoff/sulcus.sim.convert/spec/convert doc/convert_tt.png

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Pending items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

coefficients:
	$(PYTHON) design/coefficients.py

power:
	signoff sim $(CONFIG) power --corner $(TYPICAL)

ron:
	signoff sim $(CONFIG) ron --corner ss_1p08V_m20C

clean:
	rm -rf build
