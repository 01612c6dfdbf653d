# Moivo: benches at the typical corner, the tests, and sign-off.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac codes noise thd_a thd_b supply startup stability

.PHONY: all benches test pytest signoff clean

all: benches

# one bench at a time at tt, no mismatch; signoff leaves the table of each run
benches:
	@for bench in $(BENCHES); do \
		signoff sim signoff/moivo.toml $$bench --corner tt --samples 0 || exit 1; \
		cat build/signoff/moivo.sim.$$bench/spec/table.md; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || status=1; \
	done; exit $$status

clean:
	rm -rf build
