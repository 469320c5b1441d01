PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/araqsel.toml
JOBS ?= 8

.PHONY: all build rtl cosim test signoff layout dr1 dr2 dr4 clean

all: build

build: rtl cosim

rtl cosim:
	$(MAKE) -f rtl/build.mk $@

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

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
	$(KLAYOUT) -zz -rd gds=build/layout/araqsel_core.gds -rd png=doc/araqsel_core_layout.png -rd lyp=$(LYP) -r layout/picture.py

# design-review runs, recorded under records/ with the command that made them

dr1: build
	$(PYTHON) -m araqsel.record dr1 -- $(SIGNOFF) sim $(CONFIG) switches --corner slow -j 1 --out build/records/dr1

dr2: build
	$(PYTHON) -m araqsel.record dr2 -- $(SIGNOFF) sim $(CONFIG) headroom --corner slow -j 1 --out build/records/dr2

dr4: build
	$(PYTHON) -m araqsel.record dr4 --cpu --parallel 4 -- $(SIGNOFF) sim $(CONFIG) BENCH --corner CORNER -j 2 --out build/records/dr4

clean:
	rm -rf build
