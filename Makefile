PYTHON := .venv/bin/python
JOBS ?= $(shell nproc)
INSTALLED := .venv/installed

.PHONY: lib sample test unit verify passive witness wiring signoff signoff-full report pending pending-shards

lib: $(INSTALLED)
	@status=0; \
	$(PYTHON) -m clinc run --jobs $(JOBS) || status=1; \
	$(MAKE) --no-print-directory witness || status=1; \
	$(MAKE) --no-print-directory wiring || status=1; \
	$(MAKE) --no-print-directory signoff-full || status=1; \
	$(PYTHON) -m clinc pending --shards || status=1; \
	$(PYTHON) -m clinc record || status=1; \
	exit $$status

sample: $(INSTALLED)
	$(PYTHON) -m clinc run --sample --jobs $(JOBS)

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

verify: $(INSTALLED)
	$(PYTHON) -m clinc verify --sample --jobs $(JOBS)

passive: $(INSTALLED)
	$(PYTHON) -m clinc check passive

witness: $(INSTALLED)
	$(PYTHON) -m clinc check witness

wiring: $(INSTALLED)
	$(PYTHON) -m clinc check wiring

pending: $(INSTALLED)
	$(PYTHON) -m clinc pending

report: $(INSTALLED)
	$(PYTHON) -m clinc report --sample

# date the install by a stamp file, because .venv/bin/python is a link that carries the date of the system interpreter
$(INSTALLED): pyproject.toml clinc/step.c
	test -x .venv/bin/pip || /usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -e ".[cluster]"
	cc -O2 -Wall -shared -fPIC -o .venv/lib/libclincstep.so clinc/step.c
	touch $@

# the two kits are signed off side by side, because their planted faults each rebuild a cell
signoff:
	@mkdir -p build/log; status=0; \
	signoff run signoff/sky130-sample.toml > build/log/signoff-sky130.txt 2>&1 & sky130=$$!; \
	signoff run signoff/ihp-sample.toml > build/log/signoff-ihp.txt 2>&1 & ihp=$$!; \
	wait $$sky130 || status=1; wait $$ihp || status=1; \
	cat build/log/signoff-sky130.txt build/log/signoff-ihp.txt; \
	exit $$status

signoff-full:
	@status=0; \
	signoff run signoff/sky130.toml || status=1; \
	signoff run signoff/ihp.toml || status=1; \
	exit $$status

test: $(INSTALLED)
	@status=0; \
	$(MAKE) --no-print-directory pending || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory sample || status=1; \
	$(MAKE) --no-print-directory verify || status=1; \
	$(MAKE) --no-print-directory passive || status=1; \
	$(MAKE) --no-print-directory witness || status=1; \
	$(MAKE) --no-print-directory wiring || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory report || status=1; \
	$(MAKE) --no-print-directory pending-shards || status=1; \
	exit $$status

pending-shards: $(INSTALLED)
	$(PYTHON) -m clinc pending --shards
