# tatra-qtune: builds of the filter's cells, their checks and sign-off.
# `make test` and `make demo` each set up what they need (a venv with the package) on a fresh machine.

VENV   := .venv
PY     := $(VENV)/bin/python
RUN    := PYTHONPATH=$(CURDIR)/src $(PY)
JOBS   ?= $(shell nproc)
DESIGN := designs/negres.yaml
LAYOUT_SOURCES := $(wildcard src/tatra/layout/*.py) src/tatra/design.py

.PHONY: all demo test pytest bpf negres nr2x negres-study check-rings signoff pending clean-build clean

all: bpf

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Cell negres: schematic and layout from the sized design file.
build/negres/negres.spice: $(DESIGN) src/tatra/netlist/templates/negres.spice.j2 src/tatra/netlist/__init__.py $(VENV)/installed
	$(RUN) -m tatra.netlist negres $(DESIGN) -o $@ --force

build/negres/negres.gds: $(DESIGN) $(LAYOUT_SOURCES) $(VENV)/installed
	$(RUN) -m tatra.layout.negres $(DESIGN) -o $@ --force

negres: build/negres/negres.spice build/negres/negres.gds

# The block: for now its one built cell is negres (bpf's own netlist and layout are listed in signoff/pending).
bpf: negres

# The generator drawn and netlisted at twice its width (DR-6 study): signoff sim ... -D build=build/nr2x
build/nr2x/negres.yaml: $(DESIGN) $(VENV)/installed
	$(RUN) -m tatra.negres.variant $(DESIGN) --generator-width 2 -o $@ --force

build/nr2x/negres/negres.spice: build/nr2x/negres.yaml
	$(RUN) -m tatra.netlist negres $< -o $@ --force

build/nr2x/negres/negres.gds: build/nr2x/negres.yaml $(LAYOUT_SOURCES)
	$(RUN) -m tatra.layout.negres $< -o $@ --force

nr2x: build/nr2x/negres/negres.spice build/nr2x/negres/negres.gds

# docs/negres.md's table: bench rneg after extraction over tt, ss, ff x -30, 22, 100 C, as drawn and at 2 x W.
STUDY_ARGS := --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j $(JOBS)
negres-study: negres nr2x
	signoff sim signoff/bpf.toml rneg $(STUDY_ARGS)
	rm -rf build/study && mkdir -p build/study && cp -r build/signoff/bpf.sim.rneg/spec/rneg build/study/drawn
	# The doubled generator misses the cell's own Gneg rows by design, so this status is not the study's;
	# tatra.negres.study refuses a run whose log lacks any figure or holds one that is not a number.
	signoff sim signoff/bpf.toml rneg $(STUDY_ARGS) -D build=build/nr2x || true
	cp -r build/signoff/bpf.sim.rneg/spec/rneg build/study/doubled
	$(RUN) -m tatra.negres.study build/study/drawn build/study/doubled --doc docs/negres.md \
	    --runs "signoff sim signoff/bpf.toml rneg $(STUDY_ARGS) (extracted negres), then the same with -D build=build/nr2x, on $$(date -u +%Y-%m-%d)"

# The sizer's table of sg13_lv_nmos (committed; remade only on demand).
data/sg13_lv_nmos_gmid.csv: benches/nmos_gmid.sp build/negres/negres.spice
	signoff sim signoff/bpf.toml nmos_gmid --schematic --corner tt,ss,ff --at temp=-30,22,100 -j $(JOBS)
	$(RUN) -m tatra.negres.chartable build/signoff/bpf.sim.nmos_gmid/spec/nmos_gmid -o $@

# The project's own layout check: the guard ring of the generator pair is one closed piece.
check-rings: build/negres/negres.gds
	$(RUN) -m tatra.checks.rings build/negres/negres.gds --cell negres

# pytest's status 5 (no tests collected) is a failure here, not a pass.
pytest: $(VENV)/installed
	$(RUN) -m pytest -q -p no:cacheprovider tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

clean-build:
	rm -rf build/negres build/nr2x build/bpf

signoff: bpf
	signoff run signoff/bpf.toml -j $(JOBS)

pending:
	@cat signoff/pending

# The tests: pytest, every netlist and layout rebuilt from source, then the whole sign-off run.
test: pytest clean-build
	$(MAKE) bpf
	$(MAKE) check-rings
	signoff run signoff/bpf.toml -j $(JOBS)

# The main job on the reference design: build the cells and sign them off.
demo: $(VENV)/installed
	$(MAKE) bpf
	signoff run signoff/bpf.toml -j $(JOBS)

clean:
	rm -rf build
