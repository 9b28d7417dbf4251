# rfwake: build, test and sign-off targets.
# `make test` is the project's test command (README): Python tests, then the whole sign-off.
# `make frontend` runs the main job: the whole front end at tt from -11 dBm.

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

.PHONY: all test pytest signoff frontend lock pending clean

all: test

pytest:
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# signoff runs every configuration whole; only SIGNOFF PASS is signed off.
signoff: lock
	@for c in $(RUN_CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run -j $(JOBS) $$c || exit 1; done

test: pytest pending signoff

frontend:
	$(SIGNOFF) sim signoff/rfwake.toml frontend --corner tt

clean:
	rm -rf build .pytest_cache

