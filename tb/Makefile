# cocotb tests of the logic (rx_logic) against the model of the lane, on Icarus.
# From the project's root:  make -C tb              every test, run folder build/tb
#                           make -C tb TESTS=word_order,registers
# The signoff bench `logic` (python3 -m benches.logic) runs the same tests.
ROOT  := $(abspath ..)
PY    ?= $(ROOT)/.venv/bin/python3
RUN   ?= $(ROOT)/build/tb
TESTS ?=

.PHONY: all
all:
	cd $(ROOT) && $(PY) -m tb.runner --dir $(RUN) $(if $(TESTS),--tests $(TESTS))
