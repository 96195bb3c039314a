PYTHON ?= python3
CONFIG ?= signoff/mestrack.toml
BENCH ?= fft
CORNER ?= tt

.PHONY: all gmid test sim model signoff signoff-all check clean rules crossings layout extract picture

all: gmid

gmid: build/gmid/tt.csv

build/gmid/tt.csv: mestrack/gmid.py mestrack/kit.py signoff/mestrack.limits.toml
	$(PYTHON) -m mestrack.gmid

test: gmid
	$(PYTHON) -m pytest -q tests

sim: gmid
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

model: gmid extract
	signoff sim $(CONFIG) model --corner $(CORNER)

signoff: gmid extract
	signoff run $(CONFIG)

signoff-all: gmid extract
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

layout: build/layout/sampler.gds

build/layout/sampler.gds: layout/sampler.py layout/devices.py layout/kit.py
	$(PYTHON) layout/sampler.py $@

extract: build/layout/sampler.spice

build/layout/sampler.spice: build/layout/sampler.gds layout/extract.py spice/sampler.sp
	$(PYTHON) layout/extract.py build/layout/sampler.gds spice/sampler.sp sampler $@

picture: build/layout/sampler.gds
	$(PYTHON) layout/picture.py build/layout/sampler.gds layout/sampler.png

rules: build/layout/sampler.gds
	$(PYTHON) layout/rules.py build/layout/sampler.gds

crossings: gmid
	$(PYTHON) -m mestrack.crossings

clean:
	rm -rf build

check: layout extract test rules signoff-all
