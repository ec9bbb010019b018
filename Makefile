# Lunba build and test

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/lunba.toml
BENCHES := ac noise sp tran power
CORNER ?= tt

.PHONY: all setup passives results test signoff layout layout-png crossings clean $(addprefix sim-,$(BENCHES))

all: results

# install the Python packages the generator and benches import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# emit the generated balun and inductors
passives: setup
	$(PYTHON) -m lunba.passives build --out build/passives

# run every bench once at one corner and print its figures
results: passives
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

sim-%: passives
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# generator and measurement tests
test: passives
	$(PYTHON) -m pytest -v tests

# full sign-off at every corner, with mismatch and planted faults
signoff: passives
	signoff run $(CONFIG)
	@cat signoff/pending

# every bench once at the corner crossings, outside CI
crossings: passives
	signoff sim $(CONFIG) $(BENCHES) --corner ff_cold --samples 0 --at temp=85 --at vdd=1.08 --out build/crossings/ff_hot_low
	signoff sim $(CONFIG) $(BENCHES) --corner ss_cold --samples 0 --at vdd=1.32 --out build/crossings/ss_cold_high
	signoff sim crossings/lunba_crossings.toml $(BENCHES) --corner ss_metal_low,ff_metal_high,ff_rc_slow --samples 0 --out build/crossings/passives

# draw the core with the kit's PCells
layout:
	$(PYTHON_EXE) layout/lunba_core.py build/layout/lunba_core.gds

# picture of the drawn core for the documents
layout-png: layout
	$(PYTHON_EXE) layout/lunba_core.py --png build/layout/lunba_core.gds doc/lunba_core_layout.png

clean:
	rm -rf build
