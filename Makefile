PYTHON3 ?= python3
VENV = .venv
PYTHON ?= $(VENV)/bin/python
KIT ?= sky130
CONFIG_sky130 = signoff/sky130.toml
CONFIG_ihp-sg13g2 = signoff/sg13g2.toml

# sources of this tree win over an installed copy, so a planted fault takes effect
export PYTHONPATH := $(CURDIR)

# The venv is made and used only while PYTHON keeps its default. Signoff runs our tools by name,
# so the venv's bin goes first on its PATH.
ifeq ($(PYTHON),$(VENV)/bin/python)
SETUP = $(VENV)/installed
TOOLS = PATH="$(abspath $(VENV))/bin:$$PATH"
endif

.PHONY: build signoff test check clean check-rings

build: $(SETUP)
	$(PYTHON) -m navap.build --kit $(KIT) --out build/$(KIT)

signoff: build
	@test -n "$(CONFIG_$(KIT))" || { echo "no signoff configuration for kit $(KIT)"; exit 1; }
	$(TOOLS) signoff run $(CONFIG_$(KIT))

test: $(SETUP)
	$(PYTHON) -m pytest -q -p no:cacheprovider

check: test

clean:
	rm -rf build

check-rings: $(SETUP)
	$(PYTHON) -m navap.checks.rings --kit $(KIT) build/$(KIT)/*.gds

# VENV

# The stamp is removed before pip runs, so a failed install is retried on the next run.
$(VENV)/installed: pyproject.toml
	@command -v $(PYTHON3) > /dev/null || { echo "make: $(PYTHON3) not found, set PYTHON3 to Python 3.11 or newer" >&2; exit 1; }
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "make: $(PYTHON3) is older than Python 3.11, set PYTHON3 to a newer one" >&2; exit 1; }
	rm -f $@
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@
