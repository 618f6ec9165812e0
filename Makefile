# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets
# ------------------------------------------------------------------------------

VENV   ?= .venv
PYTHON := $(VENV)/bin/python
STAMP  := $(VENV)/installed
SPEC   ?= specs/ota_start.toml

export OMP_NUM_THREADS = 1

.DEFAULT_GOAL := all
.PHONY: all test pytest signoff clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $(STAMP)

# ------------------------------------------------------------------------------
# Views of the default design
# ------------------------------------------------------------------------------

all: $(STAMP)
	$(PYTHON) -m hastesizer build $(SPEC)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest all signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run -v signoff/chargeamp.toml; status=$$?; \
	echo "Open items in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build
