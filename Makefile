PYTHON ?= python3
KIT ?= sky130
CONFIG_sky130 = signoff/sky130.toml
CONFIG_ihp-sg13g2 = signoff/sg13g2.toml

# sources of this tree win over an installed copy, so a planted fault takes effect
export PYTHONPATH := $(CURDIR)

.PHONY: build signoff test check clean check-rings

build:
	$(PYTHON) -m navap.build --kit $(KIT) --out build/$(KIT)

signoff: build
	@test -n "$(CONFIG_$(KIT))" || { echo "no signoff configuration for kit $(KIT)"; exit 1; }
	signoff run $(CONFIG_$(KIT))

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

check: test

clean:
	rm -rf build

check-rings:
	$(PYTHON) -m navap.checks.rings --kit $(KIT) build/$(KIT)/*.gds
