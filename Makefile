PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/araqsel.toml
JOBS ?= 8

.PHONY: all build rtl cosim test signoff dr1 dr2 dr4 clean

all: build

build: rtl cosim

rtl cosim:
	$(MAKE) -f rtl/build.mk $@

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# design-review runs, recorded under records/ with the command that made them

dr1: build
	$(PYTHON) -m araqsel.record dr1 -- $(SIGNOFF) sim $(CONFIG) switches --corner slow -j 1 --out build/records/dr1

dr2: build
	$(PYTHON) -m araqsel.record dr2 -- $(SIGNOFF) sim $(CONFIG) headroom --corner slow -j 1 --out build/records/dr2

dr4: build
	$(PYTHON) -m araqsel.record dr4 --cpu --parallel 4 -- $(SIGNOFF) sim $(CONFIG) BENCH --corner CORNER -j 2 --out build/records/dr4

clean:
	rm -rf build
