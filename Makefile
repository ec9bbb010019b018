# Lunba build and test

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/lunba.toml
BENCHES := ac noise sp tran tran_wire tran_stress power model
CORNER ?= tt

.PHONY: all setup passives passives-png passives-check model results test signoff layout layout-png extract crossings checks datasheet iip3-transistors em pad-capacitance clean $(addprefix sim-,$(BENCHES))

all: results

# install the Python packages the generator and benches import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# emit the generated balun and inductors, and draw them from the same geometry
passives: setup
	$(PYTHON) -m lunba.passives build --out build/passives
	$(PYTHON) -m lunba.passives draw --out build/passives

# pictures of the drawn passives for the documents
passives-png: setup
	$(PYTHON) -m lunba.passives draw --out build/passives --png doc

# each passive's own row at every corner on its generated netlist, which
# signoff's analog configuration can't simulate from the drawing
passives-check: passives
	signoff sim signoff/lunba_passives.toml coil_ldeg coil_lload balun --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 --out build/passives_check

# compile the behavioural model
model: build/model/lunba_lna.osdi

build/model/lunba_lna.osdi: model/lunba_lna.va
	mkdir -p build/model
	openvaf model/lunba_lna.va -o $@

# run every bench once at one corner and print its figures
results: passives extract model
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

sim-%: passives extract model
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# generator and measurement tests
test: passives layout
	$(PYTHON) -m pytest -v tests

# full sign-off at every corner, with mismatch and planted faults, of every configuration
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: passives extract model
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; cat signoff/pending; exit $$status

# every bench once at the corner crossings, outside CI
# Every run goes ahead when one misses a row, and the target fails at the end.
crossings: passives extract
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner ff_cold --samples 0 --at temp=85 --at vdd=1.08 --out build/crossings/ff_hot_low || status=1; \
	signoff sim $(CONFIG) $(BENCHES) --corner ss_cold --samples 0 --at vdd=1.32 --out build/crossings/ss_cold_high || status=1; \
	signoff sim crossings/lunba_crossings.toml $(BENCHES) --corner ss_metal_low,ff_metal_high,ff_rc_slow --samples 0 --out build/crossings/passives || status=1; \
	signoff sim signoff/lunba_core.toml core --corner ff_cold --samples 0 --at temp=85 --at vdd=1.08 --out build/crossings/core_ff_hot_low || status=1; \
	signoff sim signoff/lunba_core.toml core --corner ss_cold --samples 0 --at vdd=1.32 --out build/crossings/core_ss_cold_high || status=1; \
	exit $$status

# pad and ESD capacitance at rfin, added across the balun's primary port in a
# copy of the generated netlists for each value, outside CI
PAD_CAPS ?= 150f 300f 400f
pad-capacitance: passives extract model
	rm -rf build/pad
	@status=0; \
	for cap in $(PAD_CAPS); do \
		mkdir -p build/pad/$$cap && cp -r build/passives build/pad/$$cap/passives && \
		sed -i "/^\.subckt lunba_balun /a Cpad prim ref $$cap" build/pad/$$cap/passives/lunba_balun.spice && \
		signoff sim $(CONFIG) $(BENCHES) off off_stress shutdown wakeup --samples 0 -D passives=build/pad/$$cap/passives --out build/pad/$$cap/run || status=1; \
	done; \
	exit $$status

# reference current cut and doubled, and gain_lo and pd toggled under a tone, outside CI
checks: passives extract
	@status=0; \
	signoff sim longruns/lunba_checks.toml ibias_steps --corner ss_cold,ff_cold --samples 0 --out build/checks/ibias || status=1; \
	signoff sim longruns/lunba_checks.toml gain_toggle --corner ff_cold --samples 0 --out build/checks/gain_toggle || status=1; \
	signoff sim longruns/lunba_checks.toml pd_toggle --corner tt --samples 0 --out build/checks/pd_toggle || status=1; \
	exit $$status

# The kit's PCell library writes and removes its own files in the temporary
# folder as it loads, so every drawing gets a folder of its own, for the
# drawings that signoff's fault runs make side by side.
DRAW = TMPDIR=$$(mktemp -d) $(PYTHON_EXE)

# draw the core and the blocks with the kit's PCells, and assemble the LNA
# with the generated passives, its routes and its LEF abstract
layout: passives
	$(DRAW) layout/lunba_core.py build/layout/lunba_core.gds
	$(DRAW) layout/lunba_attenuator.py build/layout/lunba_attenuator.gds
	$(DRAW) layout/lunba_tank.py build/layout/lunba_tank.gds
	$(DRAW) layout/lunba_match.py build/layout/lunba_match.gds
	$(DRAW) layout/lunba_bias.py build/layout/lunba_bias.gds
	$(DRAW) layout/lunba_lna.py build/layout/lunba_lna.gds
	cat circuits/lunba_lna.spice circuits/lunba_lna_routes.spice $(addprefix circuits/lunba_,$(addsuffix .spice,match core tank bias attenuator)) $(addprefix build/passives/lunba_,$(addsuffix .spice,balun ldeg lload)) > build/layout/lunba_lna_schematic.spice

# simulate one device per drawn cell: merge Magic's fingers into the drawn cells
# An empty merged gives Magic's own netlist, which the merge reads.
extract: setup layout
	signoff extract signoff/lunba_core.toml lunba_core -D merged= --to build/extracted/magic --out build/extracted/magic_log
	$(PYTHON) -m lunba.extracted build/extracted/magic/lunba_core.spice build/layout/lunba_core.cells.json build/extracted/lunba_core_cells.spice

# pictures of the drawn core and the assembled LNA for the documents
layout-png: layout
	$(PYTHON_EXE) layout/lunba_core.py --png build/layout/lunba_core.gds doc/lunba_core_layout.png
	$(PYTHON_EXE) layout/lunba_lna.py --png build/layout/lunba_lna.gds doc/lunba_lna_layout.png

# two tones on the transistors at tt, outside CI
iip3-transistors: passives extract
	signoff sim longruns/lunba_long.toml iip3_transistors --corner tt --samples 0 --out build/iip3_transistors

# lumped passive models against Palace on the drawn passives, outside CI
EM_RUNS ?= build/em/runs
em: passives
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-em.txt
	$(PYTHON) -m lunba.passives.em --drawings build/passives --runs $(EM_RUNS) --out build/em

# plots and tables of the datasheet from the last sign-off run
datasheet: passives
	$(PYTHON) -m lunba.datasheet --run build/signoff/lunba --out doc --readme README.md --floorplan build/signoff
	$(PYTHON) -m lunba.driver_datasheet --run build/signoff/lunba_driver --out doc --readme README.md

clean:
	rm -rf build
