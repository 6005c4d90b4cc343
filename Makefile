PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/padcells.toml

CELLS := oltrig_stack_finger oltrig_stack_array oltrig_trigger_d4 oltrig_trigger_d6 oltrig_trigger_d8 oltrig_pullup

# LEF PIN USE AND DIRECTION
LEF_oltrig_stack_finger := --class BLOCK --direction gate_top=INPUT --direction gate_bottom=INPUT --use iovss=GROUND
LEF_oltrig_stack_array := $(LEF_oltrig_stack_finger) --direction gate_esd=INPUT
LEF_TRIGGER := --class BLOCK --direction trig=OUTPUT --use iovdd=POWER --use iovss=GROUND
LEF_oltrig_trigger_d4 := $(LEF_TRIGGER)
LEF_oltrig_trigger_d6 := $(LEF_TRIGGER)
LEF_oltrig_trigger_d8 := $(LEF_TRIGGER)
LEF_oltrig_pullup := --class BLOCK --direction drive=INPUT --use iovdd=POWER --use iovss=GROUND

GDS := $(CELLS:%=build/gds/%.gds)
PACKAGE := $(wildcard oltrig/*.py)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all setup views study study-check pad-study signoff test update-lef clean
.DELETE_ON_ERROR:

all: signoff

# PYTHON ENVIRONMENT
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT AND VIEWS
views: $(GDS) $(LEF)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl) template/padring.json
	@mkdir -p build
	$(MAGIC) $< > build/$*.magic.log 2>&1 || { tail -20 build/$*.magic.log; exit 1; }
	test -s $@

build/lef/%.lef: build/gds/%.gds schematic/%.spice $(PACKAGE) $(VENV)/.done
	@mkdir -p build/lef
	$(PYTHON) -m oltrig.lef --gds $< --cell $* --schematic schematic/$*.spice $(LEF_$*) --out $@

update-lef: $(LEF)
	cp $(LEF) lef/

# EQ. (1) STUDY
# The study runs on the trigger cells' netlists as `signoff extract` writes
# them. `make study` rewrites its committed note, plot and datasheet table;
# `make study-check` reruns it and fails on a difference over 0.1 mV.
TRIGGERS := oltrig_trigger_d4 oltrig_trigger_d6 oltrig_trigger_d8
EXTRACTED := $(TRIGGERS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds schematic/%.spice
	signoff extract $(CONFIG) $*
	test -s $@

study: $(EXTRACTED) $(VENV)/.done
	$(PYTHON) -m study.string_drop

study-check: $(EXTRACTED) $(VENV)/.done
	$(PYTHON) -m study.string_drop --check

# PAD CIRCUIT STUDY
# The schematic study of the bidirectional pad runs about 110 transients of
# the whole pad over every corner, so it stays out of `make test`. It
# rewrites the tables of doc/pad_circuit.md.
PAD_STUDY_JOBS ?= 2

pad-study: build/gds/oltrig_pullup.gds $(VENV)/.done
	$(PYTHON) -m study.pad_circuit --jobs $(PAD_STUDY_JOBS)

# SIGN-OFF
# The well-fed bench runs on the trigger's netlist from signoff and takes the
# pull-up's, also written by `signoff extract`, from build/extracted. The
# trig bounce bench runs on the array's and takes the 6-diode trigger's.
# signoff exits 0 on SIGNOFF OPEN; the last line is kept so CI shows the verdict.
signoff: views build/extracted/oltrig_pullup.spice build/extracted/oltrig_trigger_d6.spice
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off did not end in PASS or OPEN"; exit 1; }
	@echo "Pending rows:"; cat signoff/pending

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) study-check
	$(MAKE) signoff

clean:
	rm -rf build
