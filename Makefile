# pelsupplymod: build, main job and tests.
#   make            netlists, layouts and extractions, then the main job (DC and -6 dBFS sine at tt)
#   make test       everything from source, the project's own tests, then signoff on each configuration
#   make netlists   only the leaf-cell netlists (build/xschem/CELL.spice)
#   make layout     the drawn blocks (build/layout/CELL.gds)
#   make crossings  each block's shortest bench at the corner crossings, outside CI
#   make sweeps     the test levels at every corner and the modulator with mismatch, outside CI
#   make sndr-long  the transistor SNDR over 4096 cycles at tt, outside CI (about 3.7 CPU hours)
#   make osdi       the kit's PSP 103 compiled for x86-64-v3 (build/osdi), outside CI; no bench loads it

SHELL := /bin/bash
CELLS := ota1 ota2 comp clkgen dacgate selgate bias swboot swn swn2 swn4 swnl swnl2 swp swp4 swt swt10 tdiv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PY := build/venv/bin/python
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/xschem/%.spice)
EXTRACTED := build/extracted/ota1.merged.spice build/extracted/int1.merged.spice build/extracted/comp.merged.spice

.PHONY: all netlists main test unit signoff pending check-env clean venv crossings sweeps sndr-long osdi

all: netlists main

check-env:
	@if [ -z "$(PDK_ROOT)" ]; then echo "error: PDK_ROOT is not set (the kit is under \$$PDK_ROOT/ihp-sg13g2)" >&2; exit 2; fi
	@if [ ! -d "$(PDK_ROOT)/ihp-sg13g2" ]; then echo "error: $(PDK_ROOT)/ihp-sg13g2 is missing" >&2; exit 2; fi
	@for t in xschem ngspice magic signoff iverilog vvp verilator yosys openroad; do command -v $$t >/dev/null || { echo "error: $$t is not on PATH" >&2; exit 2; }; done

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

main: netlists $(EXTRACTED)
	$(PY) tools/main_job.py

unit: $(PY)
	$(PY) -m unittest discover -s tests -t . -v

# Each configuration runs whole, side by side (the drawn blocks' short ones beside the long one), each
# into its own log; the logs and the pending list are printed after them whatever their verdict, and
# the first failing verdict's status is make's.
signoff: netlists $(EXTRACTED)
	@mkdir -p build/logs; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/logs/signoff-$$n.log 2>&1; echo $$? > build/logs/signoff-$$n.rc ) & \
	done; wait; \
	rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/logs/signoff-$$n.log; \
	  s=$$(cat build/logs/signoff-$$n.rc 2>/dev/null || echo 2); [ $$rc -ne 0 ] || rc=$$s; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: netlists unit signoff

# Each block's shortest bench at the corner crossings of tools/crossings.toml, outside CI; benches run
# side by side, the corners of one bench one after another.
CROSS_BENCHES := ota1_ac ota2_ac int1_settle comp_res clk_gap bias_op tdiv_op sw_ron
CROSS_CORNERS := ss_cold_hv ff_hot_lv ff_hot_hv ss_cold_rcfast ff_cold_rcslow
crossings: netlists $(EXTRACTED)
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do \
	  ( for c in $(CROSS_CORNERS); do signoff sim tools/crossings.toml $$b --corner $$c; done \
	    > build/crossings/$$b.log 2>&1 ) & \
	done; wait; cat build/crossings/*.log | grep -E '^[a-z0-9_]+ [a-z_]+: |^row '

# The longer transistor sweeps of tools/sweeps.toml, outside CI: mod_test at every corner (eight runs),
# then mod_dc at tt and +0.5 FS without and with mismatch (four runs), each into its own log. One
# after the other, because twelve runs at once on 8 cores passed the benches' 45-minute time-out.
sweeps: netlists $(EXTRACTED)
	@mkdir -p build/sweeps
	@signoff sim tools/sweeps.toml mod_test > build/sweeps/mod_test.log 2>&1; echo $$? > build/sweeps/mod_test.rc; \
	signoff sim tools/sweeps.toml mod_dc --corner tt --at u=0.5 > build/sweeps/mod_dc.log 2>&1; echo $$? > build/sweeps/mod_dc.rc; \
	rc=0; for b in mod_test mod_dc; do grep -E '^row ' build/sweeps/$$b.log; \
	  s=$$(cat build/sweeps/$$b.rc 2>/dev/null || echo 2); [ $$rc -ne 0 ] || rc=$$s; done; exit $$rc

sndr-long: netlists $(EXTRACTED)
	@mkdir -p build/logs
	signoff sim tools/sndr_long.toml mod_sndr_long --corner tt 2>&1 | tee build/logs/sndr-long.log

clean:
	rm -rf build

# ---- LAYOUT: OTA1
# Magic writes ota1.mag and its kit device cells into build/layout/ota1/, where a parent cell finds
# them (addpath), and the GDS beside it. Magic returns 0 after a script error, so its log is read.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
layout: build/layout/ota1.gds build/layout/int1.gds build/layout/comp.gds

# Each drawn block in its own folder, where a parent finds its cells (int1 reads OTA1's GDS).
build/layout/ota1.gds: layout/ota1.tcl layout/common.tcl
build/layout/int1.gds: layout/int1.tcl build/layout/ota1.gds
build/layout/comp.gds: layout/comp.tcl layout/common.tcl
build/layout/%.gds: | check-env
	@command -v magic >/dev/null || { echo "error: magic is not on PATH" >&2; exit 2; }
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1
	@if grep -q "^Error" build/layout/$*/magic.log || ! grep -q "^$*: " build/layout/$*/magic.log; then \
	  grep -B2 -A12 "^Error" build/layout/$*/magic.log | grep -v "^\(microns\|lambda\|internal\)" >&2; \
	  echo "error: layout/$*.tcl did not finish (build/layout/$*/magic.log)" >&2; exit 1; fi
	@test -s build/layout/$*/$*.gds || { echo "error: Magic wrote no $*.gds" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@
	@grep "^$*: " build/layout/$*/magic.log

# The simulated view: Magic's extraction with each device's fingers merged back into one.
build/extracted/ota1.merged.spice: build/layout/ota1.gds build/xschem/ota1.spice tools/merge_fingers.py | $(PY)
	signoff extract signoff/ota1.toml -D view= ota1
	$(PY) tools/merge_fingers.py build/extracted/ota1.spice $@


# The datasheet's curves in doc/img, from a whole sign-off run (generated files, committed with
# tools/plots.py, their generator): make plots RUN=build/signoff/pelsupplymod
RUN ?= build/signoff/pelsupplymod
.PHONY: plots
plots: | $(PY)
	@test -f $(RUN)/report.json || { echo "error: $(RUN)/report.json is missing (not a sign-off run)" >&2; exit 2; }
	$(PY) tools/plots.py $(RUN) doc/img

# The pictures in doc/img are made by this rule (generated files, committed with their generator).
layout-png: doc/img/layout_ota1.png doc/img/layout_int1.png doc/img/layout_comp.png
doc/img/layout_%.png: build/layout/%.gds tools/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 2; }
	$(PYTHON_EXE) tools/layout_png.py --width 900 $< $@

# ---- LAYOUT: INT1
build/extracted/int1.merged.spice: build/layout/int1.gds spice/int1.spice $(NETLISTS) tools/merge_fingers.py | $(PY)
	signoff extract signoff/int1.toml -D view= int1
	$(PY) tools/merge_fingers.py build/extracted/int1.spice $@

# ---- LAYOUT: COMP
build/extracted/comp.merged.spice: build/layout/comp.gds build/xschem/comp.spice tools/merge_fingers.py | $(PY)
	signoff extract signoff/comp.toml -D view= comp
	$(PY) tools/merge_fingers.py build/extracted/comp.spice $@


# ---- PSP 103 FOR X86-64-V3
# The kit's PSP 103 Verilog-A compiled by openvaf-r for x86-64-v3, a CPU level that any AVX2 machine
# runs, never for the host's own CPU. Not used by the benches: signoff loads the kit's psp103.osdi
# first and ngspice binds the model cards to the first PSP103VA it loaded.
VERILOGA = $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a
OPENVAF ?= openvaf-r
CPUINFO ?= /proc/cpuinfo
X86_64_V3 := avx avx2 bmi1 bmi2 f16c fma abm movbe xsave cx16 lahf_lm popcnt pni ssse3 sse4_1 sse4_2

osdi: build/osdi/psp103.osdi

build/osdi/psp103.osdi: $(wildcard $(VERILOGA)/psp103/*.va $(VERILOGA)/psp103/*.include) | check-env
	@command -v $(OPENVAF) >/dev/null || { echo "error: $(OPENVAF) is not on PATH (OpenVAF-reloaded compiles the kit's Verilog-A)" >&2; exit 2; }
	@flags=$$(grep -m1 '^flags' $(CPUINFO) 2>/dev/null) || { echo "error: no CPU flags in $(CPUINFO)" >&2; exit 2; }; missing=; \
	  for f in $(X86_64_V3); do [[ " $$flags " == *" $$f "* ]] || missing="$$missing $$f"; done; \
	  [ -z "$$missing" ] || { echo "error: this CPU lacks x86-64-v3 (no$$missing), so it cannot run $@" >&2; exit 2; }
	@test -f $(VERILOGA)/psp103/psp103.va || { echo "error: $(VERILOGA)/psp103/psp103.va is missing" >&2; exit 2; }
	@mkdir -p build/osdi/new
	$(OPENVAF) -D__NGSPICE__ -O3 --target_cpu x86-64-v3 -o build/osdi/new/psp103.osdi $(VERILOGA)/psp103/psp103.va >build/osdi/psp103.log 2>&1 \
	  || { cat build/osdi/psp103.log >&2; echo "error: $(OPENVAF) failed on psp103.va" >&2; exit 1; }
	@if grep -q "not a recognized processor" build/osdi/psp103.log; then rm -rf build/osdi/new; \
	  echo "error: $(OPENVAF) does not know the CPU x86-64-v3 and would build for a generic one" >&2; exit 1; fi
	mv build/osdi/new/psp103.osdi $@
