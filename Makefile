PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/keel_iref.toml

.PHONY: all install build layouts layout-checks antenna merged extracted signoff decoupling test clean gmid first-cut fault-patches size mc

all: signoff

install:
	$(PYTHON) -m pip install --quiet .

MIXES = rhigh rsil

build: install gmid layouts layout-checks

# every netlist and layout from design/sizing.json
layouts:
	$(PYTHON) -m power_keel.cli bjt
	$(PYTHON) -m power_keel.cli core
	$(PYTHON) -m power_keel.cli netlist
	$(PYTHON) -m power_keel.cli mirror
	$(PYTHON) -m power_keel.cli bias
	$(PYTHON) -m power_keel.cli amp
	$(PYTHON) -m power_keel.cli trim
	$(PYTHON) -m power_keel.cli startup
	$(PYTHON) -m power_keel.cli iref
	$(foreach mix,$(MIXES),$(PYTHON) -m power_keel.cli resistors --sizing tests/cases/sizing_mix_$(mix).json \
		--cell keel_res_$(mix) --gds build/gds/keel_res_$(mix).gds --spice build/netlist/keel_res_$(mix).spice;)

layout-checks: layouts
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_bjt.gds
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_res.gds
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_core.gds
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_mirror.gds
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_amp.gds --length 2 --matched f1 f2 --supply tail
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_iref.gds --within keel_core
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_iref.gds --within keel_mirror
	$(PYTHON) -m power_keel.cli layout-check build/gds/keel_iref.gds --within keel_amp --length 2 --matched f1 f2 \
		--supply tail

# the kit's antenna rules, which signoff does not run, on every cell of the
# configuration that has a layout, the macro among them, two cells at a time
antenna: build
	$(PYTHON) -m power_keel.antenna --config $(CONFIG) -j 2

# Magic's flat netlist of the macro with the fingers of each device merged into one
MERGED = build/extracted/keel_iref_merged.spice

merged: build extracted

# the same from the layouts alone, which is what a fault copy of signoff rebuilds
extracted: layouts
	$(SIGNOFF) extract $(CONFIG) keel_iref -D merged=
	$(PYTHON) -m power_keel.merge build/extracted/keel_iref.spice $(MERGED)

# one whole run: drc, lvs, pex, every bench and the faults
signoff: build antenna merged
	$(SIGNOFF) run $(CONFIG)

# the gate-line capacitor and the start-up's pull device, chosen again on the extracted
# macro; outside CI, about 40 CPU minutes, and followed by a new build
decoupling: merged
	$(PYTHON) -m power_keel.cli decoupling --extracted $(MERGED) -j 8
	$(PYTHON) -m power_keel.cli netlist
	$(MAKE) fault-patches

gmid: install
	$(PYTHON) -m power_keel.gmid sweep --out build/gmid

# the corner search rewrites design/sizing.json, which is committed; it runs
# outside CI, one trial after another with a fixed seed, and the start-up is
# checked by one startup bench run per corner after it
size: install gmid
	$(PYTHON) -m power_keel.search --current 10u --vdd 2.5:3.6 --temp=-40:125
	$(PYTHON) -m power_keel.cli netlist
	$(PYTHON) -m power_keel.cli mirror-bias
	$(MAKE) fault-patches
	$(SIGNOFF) sim $(CONFIG) startup --schematic --samples 0 -j 4
	$(MAKE) decoupling

# the Monte Carlo rows with 300 samples instead of the 40 of a sign-off run;
# outside CI; from the time of one run, about 3.5 CPU hours for the trim bench
# (some 2,100 runs of 6 s) and 100 CPU minutes for the startup bench (300 of 20 s)
mc: build
	$(SIGNOFF) sim $(CONFIG) trim --schematic --corner tt --samples 300
	$(SIGNOFF) sim $(CONFIG) startup --schematic --corner tt --samples 300

# the sizer's first cut rewrites design/sizing.json, which is committed
first-cut: install gmid
	$(PYTHON) -m power_keel.cli size --first-cut --current 10u --vdd 2.5:3.6 --temp -40:125
	$(MAKE) fault-patches

# the halved_ptat and unit_ratio patches follow design/sizing.json, so run this whenever it changes
fault-patches:
	$(PYTHON) -m power_keel.faultgen --sizing design/sizing.json --out tests/faults

# four pytest workers, each taking whole test files, so that a file's shared
# runs and fixtures are made once; every ngspice run keeps one thread
TEST_WORKERS ?= 4

test:
	$(PYTHON) -m pip install --quiet '.[test]'
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile

clean:
	rm -rf build
