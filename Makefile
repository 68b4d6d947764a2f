# pelsupplymod: build, main job and tests.
#   make          netlists, then the main job: the modulator at tt fed DC and a -6 dBFS sine
#   make test     everything from source, the project's own tests, then signoff on each configuration
#   make netlists only the leaf-cell netlists (build/xschem/CELL.spice)

SHELL := /bin/bash
CELLS := ota1 ota2 comp clkgen dacgate selgate bias swboot swn swnl swp swt tdiv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PY := build/venv/bin/python
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists main test unit signoff pending check-env clean venv

all: netlists main

check-env:
	@if [ -z "$(PDK_ROOT)" ]; then echo "error: PDK_ROOT is not set (the kit is under \$$PDK_ROOT/ihp-sg13g2)" >&2; exit 2; fi
	@if [ ! -d "$(PDK_ROOT)/ihp-sg13g2" ]; then echo "error: $(PDK_ROOT)/ihp-sg13g2 is missing" >&2; exit 2; fi
	@for t in xschem ngspice signoff; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH" >&2; exit 2; }; done

venv: $(PY)
$(PY):
	@test -x /usr/bin/python3 || { echo "error: /usr/bin/python3 is missing (run .ci/run, or apt-get install python3-venv python3-numpy python3-scipy python3-matplotlib)" >&2; exit 2; }
	/usr/bin/python3 -m venv --system-site-packages build/venv
	$(PY) -c "import numpy, scipy, matplotlib" || { echo "error: numpy, scipy or matplotlib is missing for /usr/bin/python3" >&2; exit 2; }

netlists: check-env $(NETLISTS)
	$(PY) tools/check_ports.py $(CELLS)

# xschem needs ~/.xschem where HOME has none; undo in memory keeps parallel runs apart.
build/xschem/%.spice: xschem/%.sch xschem/%.sym | check-env $(PY)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*" >&2; exit 1; }

main: netlists
	$(PY) tools/main_job.py

unit: $(PY)
	$(PY) -m unittest discover -s tests -t . -v

# Each configuration runs whole; the pending list is printed after them whatever their verdict, and
# the first failing verdict's status is make's.
signoff: netlists
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || { s=$$?; [ $$rc -ne 0 ] || rc=$$s; }; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: netlists unit signoff

clean:
	rm -rf build
