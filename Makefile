FIN ?= 78.5e9
CORNER ?= tt
VCC ?= 1.8
TEMP ?= 27
PYTHON ?= python3

CORNER_ARGS = --process $(CORNER) --vdd $(VCC) --temp $(TEMP)

.PHONY: setup test unit signoff lock ripple startup lockrange layout pex model sweep clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/orpid.toml

lock:
	$(PYTHON) benches/lockpts.py --fin $(FIN) $(CORNER_ARGS)

ripple:
	$(PYTHON) benches/ripple.py $(CORNER_ARGS)

startup:
	$(PYTHON) benches/startup.py $(CORNER_ARGS)

lockrange:
	$(PYTHON) benches/lockrange.py $(CORNER_ARGS)

layout pex model sweep:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
