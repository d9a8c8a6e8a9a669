# Mikab: netlists for simulation, the main run at typical, and the checks CI runs

PYTHON ?= python3
LEAVES := $(addprefix cells/mikab_,$(addsuffix .spice,startup core ota vi mirror))
CONFIG := signoff/mikab.toml

.PHONY: all deps netlists sim test pytest signoff clean

all: netlists

# Python packages the measurements and tests import
# (a Debian system Python refuses pip without --break-system-packages)
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check --break-system-packages pytest numpy

# coefficient-restored copies of the leaf cells, one folder a corner
netlists: build/netlists/.done
build/netlists/.done: $(LEAVES) mikab/restore.py mikab/netlist.py signoff/mikab.limits.toml
	$(PYTHON) -m mikab.restore --limits signoff/mikab.limits.toml --out build/netlists $(LEAVES)
	touch $@

# the whole circuit at typical
sim: deps netlists
	signoff sim $(CONFIG) wake --corner tt --samples 0

pytest: deps netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
