# ara-lock: 8 Gb/s NRZ receiver slice on ASAP7 (README, "Use").
#   make lane | test      one lane at tt | the runner and AMI checks, then signoff run
#   make rtl | flow       Yosys's latch-free check | OpenROAD's flow of rx_logic
#   make channel | ami    stripline.sp and its Touchstone file | the IBIS-AMI model
SHELL := /bin/bash
VENV  := $(CURDIR)/.venv
PY    := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup lane test rtl flow channel ami plots clean

S8P := build/channel/stripline.s8p

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff (the project's sign-off tool) is not on PATH"; exit 1; }
	@command -v yosys >/dev/null || { echo "setup: yosys (with read_slang) is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/asap7/models" ] || { echo "setup: PDK_ROOT must hold the ASAP7 kit (asap7/models)"; exit 1; }
	/usr/bin/python3 -m venv $(VENV) || { apt-get update -qq && apt-get install -y -qq python3-venv && /usr/bin/python3 -m venv $(VENV); }
	$(PY) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

channel: setup
	$(PY) -m channel.stripline
	$(PY) -m model.channel --touchstone $(S8P)

$(S8P): model/channel.py channel/stackup.py $(VENV)/.done
	$(PY) -m model.channel --touchstone $@

# the AMI model: g++ alone, from the committed corner tables (ami/corners_gen.py writes them)
ami: build/ami/rx_ami.so build/ami/rx.ami build/ami/rx.ibs

build/ami/rx_ami.so: ami/rx_ami.cpp ami/corners.h
	@mkdir -p build/ami
	g++ -O2 -fPIC -shared -std=c++17 -Wall -o $@ ami/rx_ami.cpp

build/ami/rx.ami build/ami/rx.ibs: build/ami/%: ami/%
	@mkdir -p build/ami
	cp $< $@

rtl:
	@mkdir -p build
	yosys -q -l build/rtl_synth.log -s rtl/synth.ys && echo "rtl: rx_logic synthesised, no latch"

flow:
	@mkdir -p build
	python3 -m benches.flow build/flow

lane: setup ami
	@mkdir -p build
	set -o pipefail; signoff sim signoff/rx.toml lane --corner tt --at near_aggressor=0 \
	  --out build/signoff/lane | tee build/lane_tt.txt
	$(PY) -m benches.plots build/signoff/lane/spec/lane/tt_near_aggressor_0.0 docs/plots

test: setup
	@mkdir -p build
	$(PY) -m tests.runner_checks
	$(MAKE) --no-print-directory ami $(S8P)
	$(PY) -m tests.ami_checks
	$(MAKE) --no-print-directory rtl
	signoff run signoff/rx.toml 2>&1 | tee build/signoff_run.txt; \
	echo "---- signoff/pending (items not met or not built yet)"; cat signoff/pending; \
	echo "---- CPU of this run's benches (cpu_s summed over every bench run)"; \
	grep -h '^cpu_s = ' build/signoff/rx/spec/*/*/command.log 2>/dev/null | \
	  awk '{s += $$3; n++} END {printf "%d bench runs, %.0f CPU-s = %.1f CPU-min\n", n, s, s / 60}'; \
	last=$$(tail -n 1 build/signoff_run.txt); echo "$$last"; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) exit 1;; esac

clean:
	rm -rf build
