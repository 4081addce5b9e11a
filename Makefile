VENV := .venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the project's own environment is made on first use, unless PYTHON names another
ENVIRONMENT := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
CONFIG := signoff/kaofold.toml
CORNER ?= tt
CORNERS ?= tt,ss_hot
JOBS ?= 3
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
BENCHES := stage ota_ac loop cmloop boost_loop currents offset startup noise phases switch_ron model model_gain

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RUN ?= build/signoff/kaofold
RUN_LABEL ?= $(RUN)
PLOTS ?=

.PHONY: all sizing check test signoff layout picture plots venv cmfb-range crossings rtl \
  clkgen-sim clkgen-flow convergence shorted-step $(BENCHES)

all: check

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sizing: $(ENVIRONMENT)
	$(PYTHON) -m sizing

test: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

signoff: build/layout/kaofold_core.gds rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# the clock generator's netlist, typed out of its RTL and held equal to ip/ by signoff
rtl:
	python3 rtl/spice.py rtl/kaofold_clkgen.sv -o build/rtl/kaofold_clkgen.spice

clkgen-sim:
	bash tests/clkgen/run.sh

clkgen-flow:
	bash flow/clkgen.sh

layout: build/layout/kaofold_core.gds

# Magic goes on after a script error, so the GDS, written last, is the proof of a clean run.
build/layout/kaofold_core.gds: $(filter-out layout/antenna.tcl,$(wildcard layout/*.tcl))
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kaofold_core.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@if grep -q "^Error" build/layout/magic.log || [ ! -s $@ ]; then \
	  grep -A3 "^Error" build/layout/magic.log; echo "layout: no GDS written" >&2; rm -f $@; exit 1; fi

# committed picture of the drawn core, made from the GDS by layout/picture.py
picture: build/layout/kaofold_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/kaofold_core_layout.png

# datasheet curves in doc/ from the folders of a signoff run, every plot unless PLOTS names some
plots: $(ENVIRONMENT)
	$(PYTHON) doc/plots.py --run $(RUN) --label "$(RUN_LABEL)" $(PLOTS)

$(BENCHES): $(ENVIRONMENT) build/layout/kaofold_core.gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

cmfb-range: $(ENVIRONMENT)
	rm -rf build/cmfb_range
	mkdir -p build/cmfb_range
	cp $(KIT)/spinit build/cmfb_range/.spiceinit
	for part in continuous/parameters_fet_ss continuous/parameters_res_high \
	    continuous/parameters_cap_high continuous/models_global continuous/models_fet \
	    continuous/models_bjt continuous/models_diodes continuous/models_resistors \
	    continuous/models_capacitors corners/ss corners/ss/specialized_cells \
	    rescap/res_high__cap_high rescap/res_high__cap_high__lin; do \
	  echo ".include $(KIT)/$$part.spice"; \
	done > build/cmfb_range/kit.spice
	cd build/cmfb_range && ngspice -b ../../benches/cmfb_range.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	$(PYTHON) benches/cmfb_range.py build/cmfb_range

# a 1 V result from the shorted output at tt, outside CI
shorted-step: $(ENVIRONMENT) build/layout/kaofold_core.gds
	signoff sim benches/shorted_step.toml shorted_step --corner tt

# outside CI, which runs every configuration under signoff/
crossings: build/layout/kaofold_core.gds
	signoff run benches/crossings.toml -j $(JOBS)

# the stage's figures against the transient's maximum step, two runs at a time
convergence: $(ENVIRONMENT) build/layout/kaofold_core.gds
	$(PYTHON) benches/convergence.py --corners $(CORNERS)
