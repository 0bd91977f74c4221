# tatra-qtune: cells, checks and sign-off

VENV   := .venv
PY     := $(VENV)/bin/python
RUN    := PYTHONPATH=$(CURDIR)/src $(PY)
JOBS   ?= $(shell nproc)
DESIGN := designs/negres.yaml
LAYOUT_SOURCES := $(wildcard src/tatra/layout/*.py) src/tatra/design.py
NETLIST_SOURCES := src/tatra/netlist/__init__.py src/tatra/netlist/templates/resonator.j2 src/tatra/passives/mim.py src/tatra/design.py

.PHONY: all demo test pytest bpf qres check-qres bpf-design negres-design bpf-study bpf-trim-study bpf-pvt-study negres nr2x negres-study crossings tracking-study check-rings signoff pending clean-build clean

all: bpf

# Venv on Python 3.11
python_version = $(shell $(1) -c 'import platform; print(platform.python_version())' 2>/dev/null)
python_found = $(if $(call python_version,$(1)),$(1) $(call python_version,$(1)),no $(1))
VENV_PYTHON = $(firstword $(foreach p,python3 python3.11,$(if $(filter 3.11.%,$(call python_version,$(p))),$(p))))

$(VENV)/installed: pyproject.toml
	$(if $(VENV_PYTHON),,$(error the venv needs Python 3.11 (python3.11 or a python3 of version 3.11); found $(call python_found,python3) and $(call python_found,python3.11)))
	$(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Cell negres
build/negres/negres.spice: $(DESIGN) src/tatra/netlist/templates/negres.spice.j2 src/tatra/netlist/__init__.py $(VENV)/installed
	$(RUN) -m tatra.netlist negres $(DESIGN) -o $@ --force

build/negres/negres.gds: $(DESIGN) $(LAYOUT_SOURCES) $(VENV)/installed
	$(RUN) -m tatra.layout.negres $(DESIGN) -o $@ --force

negres: build/negres/negres.spice build/negres/negres.gds

# Block bpf: its schematic from the sized design file (the layout comes later)
BPF := designs/bpf.yaml
build/bpf/bpf.spice: $(BPF) $(DESIGN) src/tatra/netlist/templates/bpf.spice.j2 $(NETLIST_SOURCES) $(VENV)/installed
	$(RUN) -m tatra.netlist bpf $(BPF) -o $@ --force

bpf: negres qres build/bpf/bpf.spice

# Cell qres: one resonator of bpf, from the same template block as bpf's two
build/qres/qres.spice: $(BPF) src/tatra/netlist/templates/qres.spice.j2 $(NETLIST_SOURCES) $(VENV)/installed
	$(RUN) -m tatra.netlist qres $(BPF) -o $@ --force

build/qres/qres.gds: $(BPF) $(LAYOUT_SOURCES) src/tatra/passives/mim.py $(VENV)/installed
	$(RUN) -m tatra.layout.qres $(BPF) -o $@ --force

# qres with parasitics: Magic, or when Magic fails the kit's KLayout LVS with tatra's own R/C
build/qres/qres.pex.spice: build/qres/qres.gds build/qres/qres.spice $(wildcard src/tatra/extract/*.py) $(VENV)/installed
	$(RUN) -m tatra.extract qres build/qres/qres.gds --schematic build/qres/qres.spice -o $@

qres: build/qres/qres.spice build/qres/qres.gds build/qres/qres.pex.spice

# Sizing of bpf and of negres for it, remade only on demand
# Each sizer reads the other's design file; two rounds of the pair leave both files unchanged.
# The reference design misses the worst-point supply budget (signoff/pending), so it is kept with
# --keep-best, whose status 3 says that a miss is written into the design file and the report.
bpf-design: $(VENV)/installed
	$(RUN) -m tatra.cli size --f0 1.9e9 --bw 200e6 --order 2 --topology top-c --z0 50 \
	    -o $(BPF) --report doc/bpf_sizing.md --force --keep-best; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 3 ]

negres-design: $(VENV)/installed
	$(RUN) -m tatra.cli negres --filter $(BPF) -o $(DESIGN) --doc doc/negres.md --force

# Schematic table of doc/bpf_sizing.md, at the negres sizer's tt 22 C code in place of the trim search
# At one fixed code the filter misses rows by design, so the status of each run is ignored;
# tatra.synth.study refuses a run that lacks a figure or holds one that is not a number.
FIXED_CODE = $(shell $(RUN) -c 'from tatra import design; print(design.load_negres("$(DESIGN)")["trim"]["code_tt22"])')
bpf-study: bpf
	rm -rf build/study/bpf && mkdir -p build/study/bpf
	for bench in sp op; do \
	    signoff sim signoff/bpf.toml $$bench $(POINTS) --at qt_code=$(FIXED_CODE) --schematic --out build/study/bpf/$$bench || true; \
	done
	signoff sim signoff/bpf.toml rneg $(STUDY_ARGS) --schematic --out build/study/bpf/rneg || true
	$(RUN) -m tatra.synth.study $(BPF) build/study/bpf/sp/spec/sp build/study/bpf/op/spec/op build/study/bpf/rneg/spec/rneg \
	    --doc doc/bpf_sizing.md \
	    --runs "signoff sim signoff/bpf.toml BENCH $(POINTS) --at qt_code=$(FIXED_CODE) --schematic for BENCH sp and op, and rneg with --at sweep=1, on $$(date -u +%Y-%m-%d)"

# The schematic over the trim code: every code at tt, ss and ff 22 C, each corner at its trim code over
# temperature, and the bond wire at 1 pH (doc/bpf_sizing.md)
bpf-trim-study: bpf
	rm -rf build/study/trim
	$(RUN) -m tatra.synth.trim_study $(BPF) --out build/study/trim --doc doc/bpf_sizing.md -j $(JOBS) \
	    --runs "signoff sim signoff/bpf.toml sp --schematic over every code at tt, ss and ff 22 C, then sp and op at each corner's trim code at -30, 22 and 100 C and sp with --at lbond=1e-12 at tt 22 C (tatra.synth.trim_study), on $$(date -u +%Y-%m-%d)"

# PVT study of doc/bpf.md: sp, op, kick and kick_ports on the schematic at every row's points and at the
# crossings, each sim timed in CPU seconds; rows that miss don't stop the runs, and tatra.synth.pvt
# refuses a run that lacks a figure.
PVT := build/study/pvt
CROSS_CORNERS := ss,ff_low,ss_bcs,ff_wcs
bpf-pvt-study: bpf
	rm -rf $(PVT) && mkdir -p $(PVT)
	for bench in sp op kick kick_ports; do \
	    /usr/bin/time -f "%U %S" -o $(PVT)/$$bench.time \
	        signoff sim signoff/bpf.toml $$bench --schematic -j $(JOBS) --out $(PVT)/$$bench > $(PVT)/$$bench.out 2>&1 || true; \
	    signoff sim studies/crossings/negres.toml $$bench --schematic --corner $(CROSS_CORNERS) --at temp=-30,22,100 \
	        --samples 0 -j $(JOBS) --out $(PVT)/cross_$$bench > $(PVT)/cross_$$bench.out 2>&1 || true; \
	done
	$(RUN) -m tatra.synth.pvt $(PVT) --doc doc/bpf.md --cross $(CROSS_CORNERS) \
	    --runs "signoff sim signoff/bpf.toml BENCH --schematic -j $(JOBS) for BENCH sp, op, kick and kick_ports, and the same on studies/crossings/negres.toml with --corner $(CROSS_CORNERS) --at temp=-30,22,100 --samples 0 (make bpf-pvt-study), on $$(date -u +%Y-%m-%d), $(JOBS) cores"

# negres at twice its width, for -D build=build/nr2x
build/nr2x/negres.yaml: $(DESIGN) $(VENV)/installed
	$(RUN) -m tatra.negres.variant $(DESIGN) --generator-width 2 -o $@ --force

build/nr2x/negres/negres.spice: build/nr2x/negres.yaml
	$(RUN) -m tatra.netlist negres $< -o $@ --force

build/nr2x/negres/negres.gds: build/nr2x/negres.yaml $(LAYOUT_SOURCES)
	$(RUN) -m tatra.layout.negres $< -o $@ --force

nr2x: build/nr2x/negres/negres.spice build/nr2x/negres/negres.gds

# Corner table of doc/negres.md
# The runs go over every corner and temperature, where negres's own rows (some held at tt only, the
# step row missed after extraction) miss by design, so their status is ignored; tatra.negres.study
# still refuses a run that lacks a figure or holds one that is not a number.
POINTS := --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j $(JOBS)
STUDY_ARGS := $(POINTS) --at sweep=1
negres-study: negres nr2x
	rm -rf build/study/negres && mkdir -p build/study/negres
	signoff sim signoff/bpf.toml rneg $(STUDY_ARGS) --out build/study/negres/drawn || true
	signoff sim signoff/bpf.toml rneg $(STUDY_ARGS) -D build=build/nr2x --out build/study/negres/doubled || true
	$(RUN) -m tatra.negres.study build/study/negres/drawn/spec/rneg build/study/negres/doubled/spec/rneg --filter $(BPF) \
	    --doc doc/negres.md \
	    --runs "signoff sim signoff/bpf.toml rneg $(STUDY_ARGS) (extracted negres), then the same with -D build=build/nr2x, on $$(date -u +%Y-%m-%d)"

# Crossings of negres's tracking (architecture section 7), once outside CI: rneg on the extracted cell at
# ss -30 C, ff at 1.08 V and the passives against the transistors (studies/crossings/negres.toml)
CROSS_ARGS := --corner ss,ff_low,ss_bcs,ff_wcs --at temp=-30,22,100 --samples 0 -j $(JOBS)
crossings: negres
	rm -rf build/study/crossings && mkdir -p build/study/crossings
	signoff sim studies/crossings/negres.toml rneg $(CROSS_ARGS) --out build/study/crossings/rneg || true
	signoff sim studies/crossings/negres.toml startup $(CROSS_ARGS) --out build/study/crossings/startup || true
	$(RUN) -m tatra.negres.study build/study/crossings/rneg/spec/rneg --crossings --doc doc/negres.md \
	    --runs "signoff sim studies/crossings/negres.toml rneg $(CROSS_ARGS) (extracted negres) on $$(date -u +%Y-%m-%d)"

# Candidate tracking references against the filter's windows (studies/tracking/results.md)
tracking-study: $(VENV)/installed
	JOBS=$(JOBS) $(RUN) studies/tracking/run_tracking.py

# Sizer's sg13_lv_nmos table
# The table is committed and is remade only on demand.
data/sg13_lv_nmos_gmid.csv: benches/nmos_gmid.sp build/negres/negres.spice
	signoff sim signoff/bpf.toml nmos_gmid --schematic --corner tt,ss,ff --at temp=-30,22,100 -j $(JOBS)
	$(RUN) -m tatra.negres.chartable build/signoff/bpf.sim.nmos_gmid/spec/nmos_gmid -o $@

# Guard ring check
check-rings: build/negres/negres.gds
	$(RUN) -m tatra.checks.rings build/negres/negres.gds --cell negres

# qres's rows on its extracted netlist, which signoff won't simulate (signoff/pending, bpf:pex:qres)
check-qres: build/qres/qres.pex.spice
	$(RUN) -m tatra.checks.extracted signoff/bpf.toml zres build/qres/qres.pex.spice --rows qres_f_res,qres_ql

# pytest exits 5 when it collects no tests, which must fail here.
pytest: $(VENV)/installed
	$(RUN) -m pytest -q -p no:cacheprovider tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

clean-build:
	rm -rf build/negres build/nr2x build/bpf build/qres

signoff: bpf
	signoff run signoff/bpf.toml -j $(JOBS)

pending:
	@cat signoff/pending

# Tests: pytest, rebuild, sign-off
test: pytest clean-build
	$(MAKE) bpf
	$(MAKE) check-rings
	$(MAKE) check-qres
	signoff run signoff/bpf.toml -j $(JOBS)
	$(RUN) -m tatra.checks.codes build/signoff/bpf/spec/values.csv

# Main job on the reference design
demo: $(VENV)/installed
	$(MAKE) bpf
	signoff run signoff/bpf.toml -j $(JOBS)

clean:
	rm -rf build
