# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets
# ------------------------------------------------------------------------------

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
SPEC   ?= specs/ota_start.toml

export OMP_NUM_THREADS = 1

.PHONY: all test pytest signoff clean

# ------------------------------------------------------------------------------
# Views of the default design
# ------------------------------------------------------------------------------

all:
	$(PYTHON) -m hastesizer build $(SPEC)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest all signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/chargeamp.toml; status=$$?; \
	echo "Open items in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build
