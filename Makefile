PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all sim test unit-test signoff linearity edges crossed clean

all: cosim

include mk/logic.mk
include mk/layout.mk

sim: cosim
	$(PYTHON) benches/sim.py

# recorded sweeps, outside CI
linearity: cosim
	signoff sim signoff/asadel.toml linearity --corner tt

edges: cosim
	rm -f doc/records/edges.txt
	signoff sim signoff/asadel.toml edges --corner tt
	signoff sim signoff/asadel.toml edges --corner ff_hot

# short decks at the crossings of process, supply, temperature and passives
crossed: cosim layout
	signoff run signoff/crossed/asadel_crossed.toml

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
