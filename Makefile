ifneq ($(wildcard .venv/bin/python),)
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif
PYTHON ?= python3
CONFIG := signoff/kaofold.toml
CORNER ?= tt
JOBS ?= 3
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
BENCHES := stage ota_ac loop cmloop offset startup noise phases switch_ron

.PHONY: all sizing check test signoff venv cmfb-range crossings $(BENCHES)

all: check

venv:
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

sizing:
	$(PYTHON) -m sizing

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

cmfb-range:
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

# outside CI, which runs every configuration under signoff/
crossings:
	signoff run benches/crossings.toml -j $(JOBS)
