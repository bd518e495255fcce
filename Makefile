# GISOD build: netlists every xschem leaf cell into build/xschem
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlists python test run signoff offset-record clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder even when HOME is empty
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@

python:
	$(PYTHON) -m pip install --quiet numpy scipy pytest

test: python
	$(PYTHON) -m pytest -q tests

run: netlists python
	signoff sim signoff/gisod.toml tone --corner tt

signoff: netlists python
	signoff run signoff/gisod.toml

# 200 mismatch samples of the op-amp and divider benches at each corner, into doc/offset_record.md
offset-record: netlists
	$(PYTHON) tools/offset_record.py

clean:
	rm -rf build
