XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := lna_core lna_bias lna_padcap lna_outmatch
DRAWN := lna_core lna_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCIRCUITS := $(CELLS:%=build/netlist/subckt/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := build/extracted/lna_core.heads.spice build/extracted/lna_bias.spice
CONFIG := signoff/impadine.toml

.PHONY: all setup netlists layout extract typical crossings coupling test clean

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

build/extracted/lna_bias.spice: build/layout/lna_bias.gds build/netlist/lna_bias.spice
	signoff extract signoff/lna_bias.toml lna_bias
	@test -s $@

# lna_core's configuration simulates the netlist with heads, so Magic's own extraction is asked for without it.
build/extracted/lna_core.spice: build/layout/lna_core.gds build/netlist/lna_core.spice
	signoff extract -D heads= signoff/lna_core.toml lna_core
	@test -s $@

# The capacitance-only extraction keeps a poly resistor's body alone, so the heads go back on.
build/extracted/%.heads.spice: build/extracted/%.spice build/netlist/%.spice
	python3 -m impadine.heads $^ $@

typical: netlists extract
	@for bench in sp noise noise_check supply function noiseparams; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# RECORDS
# Runs too long or too wide for CI. Each writes a table under records/, failures too. signoff sim exits
# with 1 where a row is missed, which the table shows, and the table fails where a figure is missing.

CROSSING_BENCHES := sp noise supply
COUPLING_CASES := none c_grounds_extra=180f,c_well_extra=60f r_join=100 r_join=10 r_join=1 l_ground=1n

crossings: netlists extract
	@mkdir -p build/records
	@set -e; for bench in $(CROSSING_BENCHES); do \
	  rm -f build/signoff/crossings.sim.$$bench/spec/values.csv; \
	  signoff sim records/crossings.toml $$bench --samples 0 || [ $$? = 1 ]; \
	  cp build/signoff/crossings.sim.$$bench/spec/values.csv build/records/crossings_$$bench.csv; \
	done
	python3 -m impadine.records records/crossings.toml s21,s11,nf,mu,idd \
	  --title "Written by make crossings from signoff sim records/crossings.toml, benches $(CROSSING_BENCHES)." \
	  $(CROSSING_BENCHES:%=--values - build/records/crossings_%.csv) > records/crossings.md

# Each case is one signoff sim run of the sp bench at every corner, with its parameters set by --at.
coupling: netlists extract
	@mkdir -p build/records
	@set -e; for case in $(COUPLING_CASES); do \
	  at=""; [ $$case = none ] || at="--at $$(echo $$case | sed 's/,/ --at /g')"; \
	  rm -f build/signoff/coupling.sim.sp/spec/values.csv; \
	  signoff sim records/coupling.toml sp --samples 0 $$at || [ $$? = 1 ]; \
	  cp build/signoff/coupling.sim.sp/spec/values.csv build/records/coupling_$$case.csv; \
	done
	python3 -m impadine.records records/coupling.toml mu,mu_floor,s21,s11 \
	  --title "Written by make coupling from signoff sim records/coupling.toml sp, one run a case." \
	  $(COUPLING_CASES:%=--values - build/records/coupling_%.csv) > records/coupling.md

test:
	python3 -m pytest -q tests

clean:
	rm -rf build spec
