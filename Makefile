FIN ?= 78.5e9
CORNER ?= tt
VCC ?= 1.8
TEMP ?= 27
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

SEED ?= 1
CORNER_ARGS = --process $(CORNER) --vdd $(VCC) --temp $(TEMP) --seed $(SEED) \
	$(if $(RES),--res $(RES)) $(if $(CAP),--cap $(CAP)) $(if $(HBT),--hbt $(HBT)) $(if $(SCHEMATIC),--schematic)

# Crossings of process, supply, temperature and passives that the signed corners leave out
CROSSED = "ss 1.62 -40 --res bcs --cap bcs" "ff 1.62 125" "tt 1.8 27 --hbt wcs --res bcs --cap bcs" \
	"tt 1.8 27 --hbt bcs --res wcs --cap wcs" "ff 1.98 125"

# By hand the benches simulate the extracted core, as signoff does, and build it when it is missing
# or older than its sources; SCHEMATIC=1 simulates the schematic core instead.
EXTRACTED_CORE = build/extracted/orpid_core.merged.spice
CORE_SOURCES = spice/orpid_core.sp spice/orpid_bias.sp spice/orpid_injbuf.sp spice/orpid_divider.sp \
	layout/orpid_core.py layout/cluster.py layout/kit.py layout/merge_fingers.py
NETLIST = $(if $(SCHEMATIC),,$(EXTRACTED_CORE))

.PHONY: setup test unit signoff lock ripple startup lockrange crossed startup-checks layout pex picture model model-check sweep budget plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: pex
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/orpid_core.toml
	signoff run signoff/orpid.toml

lock: $(NETLIST)
	$(PYTHON) benches/lockpts.py --fin $(FIN) $(CORNER_ARGS)

ripple: $(NETLIST)
	$(PYTHON) benches/ripple.py $(CORNER_ARGS)

startup: $(NETLIST)
	$(PYTHON) benches/startup.py $(CORNER_ARGS)

lockrange: $(NETLIST)
	$(PYTHON) benches/lockrange.py $(CORNER_ARGS)

# Every block's shortest benches at each crossing on the extracted core, one log a crossing in build/crossed
crossed: pex
	mkdir -p build/crossed
	for crossing in $(CROSSED); do \
		set -- $$crossing; process=$$1 vdd=$$2 temp=$$3; shift 3; \
		arguments="--process $$process --vdd $$vdd --temp $$temp $$*"; \
		log=build/crossed/$$(echo $$arguments | tr -d ' -' ).log; \
		{ echo "# $$arguments" && \
		  $(PYTHON) benches/supply.py $$arguments && \
		  $(PYTHON) benches/lockpts.py $$arguments --jobs 3 && \
		  $(PYTHON) benches/startup.py $$arguments; } > $$log 2>&1; \
		echo "$$arguments: exit $$?, see $$log"; \
	done

# Start-up with three seeds, ten times the tank noise, no noise and a slow IBIAS, at one corner
startup-checks: $(NETLIST)
	for seed in 1 2 3; do $(PYTHON) benches/startup.py $(CORNER_ARGS) --seed $$seed || exit 1; done
	$(PYTHON) benches/startup.py $(CORNER_ARGS) --noise 10
	-$(PYTHON) benches/startup.py $(CORNER_ARGS) --noise 0  # a core that never starts prints no figure
	$(PYTHON) benches/startup.py $(CORNER_ARGS) --ibias-rc 8e-9

# The kit's PCell library writes its preprocessed code under a fixed name in the temporary
# folder, so two layouts built at once (the planted faults) get a private one each.
layout:
	scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd output=build/gds/orpid_core.gds -r layout/orpid_core.py; \
	status=$$?; rm -rf $$scratch; exit $$status

pex: layout
	signoff extract signoff/orpid_core.toml -D merged= orpid_core
	$(PYTHON) layout/merge_fingers.py build/extracted/orpid_core.spice build/extracted/orpid_core.merged.spice
	$(PYTHON) layout/wiring.py build/extracted/orpid_core.spice

$(EXTRACTED_CORE): $(CORE_SOURCES)
	$(MAKE) pex

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/orpid_core.gds doc/orpid_core.png

# The model bench at one corner
model: $(NETLIST)
	$(PYTHON) benches/model.py $(CORNER_ARGS)

# Model edges against the transistors' lock range at slow_hot and slow_cold, into doc/model_check.rst
model-check: pex
	$(PYTHON) benches/model_check.py

# Lock range against input power on the model at every corner, with transistor points at tt,
# into doc/sweep.rst
sweep: pex
	$(PYTHON) benches/sweep.py

# Lock edges on the model with one of process, temperature, supply or extraction moved from tt,
# into doc/budget.rst
budget: pex
	$(PYTHON) benches/budget.py

# Datasheet plots from the runs of make sweep, make startup and make ripple on the extracted core
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
