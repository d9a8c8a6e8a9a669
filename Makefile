# Mikab: layout, extraction, netlists for simulation, the main run at typical, and the checks CI runs

PYTHON ?= python3

# one thread for every ngspice run
export OMP_NUM_THREADS := 1
PYTHON_EXE ?= python3
LEAVES := $(addprefix cells/mikab_,$(addsuffix .spice,qualifier uvlo startup core ota ready mirror))
CELLS := $(LEAVES) cells/mikab_vi.spice
CONFIG := signoff/mikab.toml
LAYOUT := signoff/mikab_bgr.toml
LIMITS := signoff/mikab.limits.toml

.PHONY: all deps gds extracted netlists sim test pytest signoff crossings mismatch schematic model-records branches clean

all: netlists

# Python packages the measurements and tests import
# (a Debian system Python refuses pip without --break-system-packages)
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check --break-system-packages pytest numpy

# drawn reference, from the layout scripts and the cell files they read
gds: build/gds/mikab_bgr.gds
build/gds/mikab_bgr.gds: layout/*.py cells/mikab_qualifier.spice cells/mikab_uvlo.spice cells/mikab_startup.spice \
  cells/mikab_core.spice cells/mikab_ota.spice cells/mikab_ready.spice
	$(PYTHON_EXE) layout/mikab_bgr.py

# Magic's flat extraction of the drawn reference
extracted: build/extracted/mikab_bgr.spice
build/extracted/mikab_bgr.spice: build/gds/mikab_bgr.gds cells/mikab_bgr.spice $(LAYOUT)
	signoff extract $(LAYOUT) mikab_bgr

# coefficient-restored copies of the leaf cells and of the extraction, one folder a corner
netlists: build/netlists/.done
build/netlists/.done: $(CELLS) build/extracted/mikab_bgr.spice mikab/restore.py mikab/netlist.py $(LIMITS) crossings/mikab_crossings.toml
	$(PYTHON) -m mikab.restore --limits $(LIMITS) crossings/mikab_crossings.toml --out build/netlists \
	  $(LEAVES) cells/mikab_vi.spice+cells/mikab_ota.spice build/extracted/mikab_bgr.spice
	touch $@

# the whole circuit at typical
sim: deps netlists
	signoff sim $(CONFIG) wake --corner tt --samples 0

pytest: deps netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(LAYOUT)
	signoff run $(CONFIG)

test: pytest signoff

# records outside CI, committed in doc/crossings.rst
crossings: deps netlists
	$(PYTHON) -m mikab.records crossings

mismatch: deps netlists
	$(PYTHON) -m mikab.records mismatch

# the whole circuit with the reference's restored schematic in place of its extraction,
# committed in doc/records/schematic.rst beside the extracted figures; mikab_ota is left out of
# the bundle because mikab_vi's copy already defines it
schematic: deps netlists
	$(PYTHON) -m mikab.restore --limits $(LIMITS) --out build/schematic/netlists \
	  cells/mikab_bgr.spice+cells/mikab_qualifier.spice+cells/mikab_uvlo.spice+cells/mikab_startup.spice+cells/mikab_core.spice+cells/mikab_ready.spice
	$(PYTHON) -m mikab.records schematic

# the error model at the three locked corners, 30 mismatch samples of its blocks each:
# trimmed current over temperature, yield and noise, committed in doc/records/model.rst
model-records: deps netlists
	$(PYTHON) -m model.records

# supply current of each block at tt on the restored schematics, for the datasheet
branches: deps netlists
	$(PYTHON) -m mikab.restore --limits $(LIMITS) --out build/schematic/netlists \
	  cells/mikab_bgr.spice+cells/mikab_qualifier.spice+cells/mikab_uvlo.spice+cells/mikab_startup.spice+cells/mikab_core.spice+cells/mikab_ready.spice
	$(PYTHON) doc/branches.py

clean:
	rm -rf build
