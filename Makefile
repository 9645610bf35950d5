PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install test signoff gate-route clean

all: install

install:
	$(PYTHON) -m pip install --quiet ".[test]"

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# least K against the m2 gate route inductance, on a patched copy
GATE_ROUTE := build/studies/gate_route
gate-route:
	rm -rf $(GATE_ROUTE) && mkdir -p $(GATE_ROUTE)
	cp -r cells benches rfmeasure signoff $(GATE_ROUTE)/
	patch -d $(GATE_ROUTE) -p1 --quiet < studies/gate_route.patch
	cd $(GATE_ROUTE) && for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim signoff/lna.toml sp --corner $$corner --at route_inductance=1f,50p,100p,150p || exit 1; \
	done | tee ../gate_route.log

clean:
	rm -rf build .pytest_cache
