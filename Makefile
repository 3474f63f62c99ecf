CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= 4

.PHONY: sim test unit layout signoff pending table mismatch clean

sim: layout
	signoff sim signoff/driver.toml function --corner tt

test: unit layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -v

# klayout.db lives in the EDA Python, not in the system one
layout:
	$(PYTHON_EXE) layout/core.py

signoff:
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

table:
	$(if $(RUN),,$(error set RUN to name the runs, as in make table RUN="signoff run signoff/driver.toml and signoff/crossings.toml"))
	$(PYTHON) scripts/results_table.py build/signoff/driver/spec/values.csv \
		--crossings build/signoff/crossings/spec/values.csv --run "$(RUN)"

# outside CI: gain at ff_hot and the worst crossing, offset at typical
mismatch: layout
	signoff sim signoff/crossings.toml gain --corner ff_hot,ff_1v62_hot_low --samples 100 -j $(JOBS) --out build/mismatch/gain
	signoff sim signoff/driver.toml offset --corner tt --samples 300 -j $(JOBS) --out build/mismatch/offset

clean:
	rm -rf build
