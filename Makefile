FIN ?= 78.5e9
CORNER ?= tt
VCC ?= 1.8
TEMP ?= 27
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

CORNER_ARGS = --process $(CORNER) --vdd $(VCC) --temp $(TEMP)

.PHONY: setup test unit signoff lock ripple startup lockrange layout pex picture model sweep clean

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

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd output=build/gds/orpid_core.gds -r layout/orpid_core.py

pex: layout
	signoff extract signoff/orpid_core.toml -D merged= orpid_core
	$(PYTHON) layout/merge_fingers.py build/extracted/orpid_core.spice build/extracted/orpid_core.merged.spice

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/orpid_core.gds doc/orpid_core.png

model sweep:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
