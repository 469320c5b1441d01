PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/araqsel.toml
JOBS ?= 8

.PHONY: all setup build rtl cosim test dqs signoff flow layout picture dr1 dr2 dr3 dr4 dr5 dr6 ota-offset ota-offset-spread noise bias-codes reset clock-stand-in drivers-supply model crossings crossings-dqs macro-floor clean

all: build

# python packages that the measurements and tests import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: rtl cosim layout

rtl cosim:
	$(MAKE) -f rtl/build.mk $@

test: setup build
	$(PYTHON) -m pytest -q tests

dqs: setup build
	$(SIGNOFF) sim $(CONFIG) dqs --corner tt -j 2 --out build/dqs

signoff: setup build
	$(SIGNOFF) run $(CONFIG)

# the stock OpenROAD flow on the phase generator, under build/flow; needs FLOW_HOME
flow: setup
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m araqsel.flow_bench

# drawn core: magic draws it from the kit's generators, klayout renders its picture

MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/araqsel_core.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/araqsel_core.gds

picture: layout
	$(KLAYOUT) -zz -rd gds=build/layout/araqsel_core.gds -rd png=doc/araqsel_core_layout.png -rd lyp=$(LYP) -r layout/picture.py

# design-review runs, recorded under records/ with the command that made them

dr1: build
	$(PYTHON) -m araqsel.record dr1 -- $(SIGNOFF) sim $(CONFIG) switches --corner slow -j 1 --out build/records/dr1

dr2: build
	$(PYTHON) -m araqsel.record dr2 -- $(SIGNOFF) sim $(CONFIG) headroom --corner slow -j 1 --out build/records/dr2

dr3: build
	$(PYTHON) -m araqsel.record dr3 -- $(SIGNOFF) sim $(CONFIG) dqs --corner tt,slow,fast --at sel=0 -D reltol=1e-4 -j $(JOBS) --out build/records/dr3

dr5: build
	$(PYTHON) -m araqsel.record dr5 -- $(SIGNOFF) sim $(CONFIG) settling --corner tt,slow,fast -j 3 --out build/records/dr5

dr6: build
	$(PYTHON) -m araqsel.record dr6 -- $(SIGNOFF) sim $(CONFIG) dqs --corner slow --at cmshift=-0.05,0.05 -j $(JOBS) --out build/records/dr6

ota-offset: build
	$(PYTHON) -m araqsel.record ota_offset -- $(SIGNOFF) sim $(CONFIG) ota_offset --corner tt,slow,fast -j 3 --out build/records/ota_offset

# OTA Q's output offset over 100 fixed-seed mismatch samples at tt, a tighter estimate of its sigma than the 30 of the sign-off
ota-offset-spread: build
	$(PYTHON) -m araqsel.record ota_offset_spread -- $(SIGNOFF) sim $(CONFIG) ota_offset --corner tt --samples 100 -j $(JOBS) --out build/records/ota_offset_spread

# OTA output noise in hold on the next stage's capacitors, from .noise, and a check that poly resistors make noise
noise: build
	$(PYTHON) -m araqsel.record noise -- $(SIGNOFF) sim $(CONFIG) noise --corner tt,slow,fast -j 3 --out build/records/noise

# IBIAS at all 16 trim codes, at 27 C and 1.8 V with the process and passives of each corner
bias-codes: build
	$(PYTHON) -m araqsel.record bias_codes -- $(SIGNOFF) sim $(CONFIG) bias_codes --corner tt,slow,fast -j $(JOBS) --out build/records/bias_codes

# VCM and both OTA output common modes after reset release, from an operating point with every phase low
reset: build
	$(PYTHON) -m araqsel.record reset -- $(SIGNOFF) sim $(CONFIG) reset --corner tt,slow,fast -j 3 --out build/records/reset
	$(PYTHON) -m araqsel.plot_reset build/records/reset/spec/reset doc/reset_settling.png

# the dqs bench at the slow corner with the RTL clocked through a kit inverter, against the digital clock
clock-stand-in: build
	mkdir -p build/clock_check
	sed 's|benches/clock_rtl.sp|benches/clock_cells_rtl.sp|' benches/dqs.sp > build/clock_check/dqs.sp
	grep -q clock_cells_rtl build/clock_check/dqs.sp
	$(PYTHON) -m araqsel.record clock_stand_in -- $(SIGNOFF) sim benches/clock_check.toml dqs_cell_clock --corner slow --at sel=0 -j 1 --out build/records/clock_stand_in

# static current of the switch drivers from VDDA as VDDD falls below VDDA, phase inputs high and low
drivers-supply: build
	$(PYTHON) -m araqsel.record drivers_supply -- $(SIGNOFF) sim $(CONFIG) drivers_supply --corner tt,fast -j 2 --out build/records/drivers_supply

# model sweeps too long for CI: image rejection against IF and against each path error, and the SNR with noise
model: setup
	$(PYTHON) -m araqsel.record model -- $(PYTHON) -m araqsel.model_sweeps tests/cases/model_nominal.json
	$(PYTHON) -m araqsel.plot_model tests/cases/model_nominal.json doc/model_image_rejection.png

crossings: build
	$(PYTHON) -m araqsel.record crossings -- $(SIGNOFF) sim benches/crossings.toml startup bias stability headroom switches -j $(JOBS) --out build/records/crossings

# the dqs bench for SEL 0 at the two crossings with the least margin in make crossings:
# the OTA gain at fast and hot with low supply, and the tail headroom with low passives at ss
crossings-dqs: build
	$(PYTHON) -m araqsel.record crossings_dqs -- $(SIGNOFF) sim benches/crossings.toml dqs --corner fast_low_supply,slow_low_passives -j 2 --out build/records/crossings_dqs

# the kit-cell macro's wanted-tone record, too long for the macro bench, at tt and slow
macro-floor: build
	$(PYTHON) -m araqsel.record macro_floor -- $(SIGNOFF) sim $(CONFIG) macro_tone --corner tt,slow -j 2 --out build/records/macro_floor

# every bench at each of its corners apart, then one whole CI run alone
dr4: build
	$(PYTHON) -m araqsel.record dr4 --cpu --benches-only --parallel 4 --ci-run -- $(SIGNOFF) -j 2

clean:
	rm -rf build
