PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all sim test unit-test signoff clean

all: cosim

include mk/logic.mk
include mk/layout.mk

sim: cosim
	$(PYTHON) benches/sim.py

unit-test: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

signoff: cosim
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: unit-test signoff

clean:
	rm -rf build
