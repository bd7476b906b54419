# ara-lock: 8 Gb/s NRZ receiver slice on ASAP7.
#   make lane   set up, run the whole lane at tt through signoff, print its table, plot
#   make test   set up, run the whole sign-off (signoff run), print the pending list;
#               fails on SIGNOFF FAIL or ERROR (SIGNOFF OPEN lists only pending items)
SHELL := /bin/bash
VENV  := $(CURDIR)/.venv
PY    := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup lane test channel plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff (the project's sign-off tool) is not on PATH"; exit 1; }
	/usr/bin/python3 -m venv $(VENV) || { apt-get update -qq && apt-get install -y -qq python3-venv && /usr/bin/python3 -m venv $(VENV); }
	$(PY) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

channel: setup
	$(PY) channel/stripline.py

lane: setup
	@mkdir -p build
	set -o pipefail; signoff sim signoff/rx.toml lane --corner tt | tee build/lane_tt.txt
	$(PY) benches/plots.py build/signoff/rx.sim.lane/spec/lane/tt docs/plots

test: setup
	@mkdir -p build
	signoff run signoff/rx.toml 2>&1 | tee build/signoff_run.txt; \
	echo "---- signoff/pending (items not met or not built yet)"; cat signoff/pending; \
	last=$$(tail -n 1 build/signoff_run.txt); echo "$$last"; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) exit 1;; esac

clean:
	rm -rf build
