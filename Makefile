XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lna_core lna_bias lna_padcap lna_outmatch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/impadine.toml

.PHONY: all setup netlists typical test clean

all: setup netlists typical

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

# xschem runs that start together can exit 1 with no netlist unless ~/.xschem exists and undo stays in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

typical: netlists
	@for bench in sp noise noise_check supply function noiseparams; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test:
	python3 -m pytest -q tests

clean:
	rm -rf build spec
