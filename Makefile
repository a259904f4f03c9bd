XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := lna_core lna_bias lna_padcap lna_outmatch
DRAWN := lna_core lna_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCIRCUITS := $(CELLS:%=build/netlist/subckt/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
CONFIG := signoff/impadine.toml

.PHONY: all setup netlists layout extract typical test clean

all: setup netlists extract typical

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS) $(SUBCIRCUITS)

# xschem runs that start together can exit 1 with no netlist unless ~/.xschem exists and undo stays in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

# The leaf netlists comment out their own .subckt and .ends lines. The benches of a drawn cell's own
# configuration include the other leaves as plain subcircuits.
build/netlist/subckt/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	@test -s $@

# Each drawn cell's configuration simulates the other drawn cell as its extracted netlist.
extract: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice
	signoff extract signoff/$*.toml $*
	@test -s $@

typical: netlists extract
	@for bench in sp noise noise_check supply function noiseparams; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test:
	python3 -m pytest -q tests

clean:
	rm -rf build spec
