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

# the smaller configurations run beside the converter's instead of after it, and their logs follow its own
signoff: cosim
	@mkdir -p build; status=0; pids=""; logs=""; \
	trap 'kill $$pids 2>/dev/null; exit 1' INT TERM; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|signoff/asadel.toml) continue;; esac; \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; logs="$$logs $$log"; \
	done; \
	signoff run signoff/asadel.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do cat $$log; done; \
	exit $$status

test: unit-test signoff

clean:
	rm -rf build
