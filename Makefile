# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets
# ------------------------------------------------------------------------------

VENV         ?= .venv
PYTHON       := $(VENV)/bin/python
STAMP        := $(VENV)/installed
SPEC         ?= specs/humidity_frontend.toml
CORE         ?= 0
PYTEST_FLAGS ?=

export OMP_NUM_THREADS = 1

.DEFAULT_GOAL := all
.PHONY: all install tables lookups test pytest check-sizer signoff bench-sizer crossings noise-transient clean

# A recipe run by timed prints one line with the seconds that it took.
define timed
	@begin=$$(date +%s); $(2); status=$$?; \
	echo "time: $(1) took $$(( $$(date +%s) - begin )) s"; exit $$status
endef

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

install: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $(STAMP)

# ------------------------------------------------------------------------------
# Tables and views of the default design
# ------------------------------------------------------------------------------

all: $(STAMP)
	$(PYTHON) -m hastesizer build $(SPEC)

tables: $(STAMP)
	$(call timed,tables,$(PYTHON) -m hastesizer tables $(SPEC))

lookups: tables
	@for corner in tt ss_hot ff_cold; do \
	  echo "pfet $$corner, L = 2 um, gm/ID = 14, VDS = 1.5 V, VSB = 0 V"; \
	  $(PYTHON) -m hastesizer lookup pfet $$corner --l 2 --gm-id 14 --vds 1.5 --vsb 0 || exit 1; \
	done
	@echo "nfet ss_hot, L = 1 um, VDS = 0.4 V, VSB = 0 V"
	$(PYTHON) -m hastesizer ceiling nfet ss_hot --l 1 --vds 0.4 --vsb 0

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest all lookups check-sizer signoff

# Each test keeps its runs in a folder of its own, so the tests run on every core.
# PYTEST_FLAGS=-rP prints the output of the tests that passed too.
pytest: $(STAMP)
	$(call timed,pytest,$(PYTHON) -m pytest -q -n auto -rxX $(PYTEST_FLAGS))

check-sizer: all
	$(call timed,check,$(PYTHON) -m hastesizer.check $(SPEC))

signoff: all
	begin=$$(date +%s); signoff run -v signoff/chargeamp.toml; status=$$?; \
	echo "time: signoff took $$(( $$(date +%s) - begin )) s"; \
	echo "Open items in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# Outside CI: sizing time on one core, CORE, with warm tables.
bench-sizer: tables
	taskset -c $(CORE) $(PYTHON) -m hastesizer.timing $(SPEC)

# Outside CI: every bench of signoff/chargeamp.toml at the specification's crossings.
crossings: all
	$(PYTHON) -m hastesizer.crossings $(SPEC)

# Outside CI: the noise of 200 transfers in a transient run at tt, against the noise run.
noise-transient: all
	signoff sim signoff/chargeamp.toml noise_transient --corner tt --samples 0

clean:
	rm -rf build
