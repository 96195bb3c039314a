PYTHON ?= python3
CONFIG ?= signoff/mestrack.toml
BENCH ?= fft
CORNER ?= tt

.PHONY: all gmid test sim signoff signoff-all check clean

all: gmid

gmid: build/gmid/tt.csv

build/gmid/tt.csv: mestrack/gmid.py mestrack/kit.py signoff/mestrack.limits.toml
	$(PYTHON) -m mestrack.gmid

test: gmid
	$(PYTHON) -m pytest -q tests

sim: gmid
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: gmid
	signoff run $(CONFIG)

signoff-all: gmid
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

check: test signoff-all
