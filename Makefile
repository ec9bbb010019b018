# Lunba build and test

PYTHON ?= python3
CONFIG := signoff/lunba.toml
BENCHES := ac noise sp tran power
CORNER ?= tt

.PHONY: all setup passives results test signoff clean $(addprefix sim-,$(BENCHES))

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

clean:
	rm -rf build
