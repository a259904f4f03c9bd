XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := lna_core lna_bias lna_padcap lna_outmatch
DRAWN := lna_core lna_bias lna_padcap lna_outmatch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCIRCUITS := $(CELLS:%=build/netlist/subckt/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := build/extracted/lna_core.heads.spice build/extracted/lna_bias.spice build/extracted/lna_padcap.rs.spice \
  build/extracted/lna_outmatch.rs.spice
CONFIG := signoff/impadine.toml

.PHONY: all setup netlists model layout extract typical crossings coupling ground-returns enable-off clamp-ramp esd-size pair-size well-resistance down-diode-ground datasheet budget two-tone test clean

all: setup netlists model extract typical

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

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	@test -s $@

build/layout/lna_padcap.gds build/layout/lna_outmatch.gds: layout/stripes.tcl

# Each drawn cell's configuration simulates the other drawn cells as their extracted netlists.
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

# lna_padcap's configuration simulates the netlist with the diodes' series resistance, so Magic's own
# extraction is asked for without it.
build/extracted/lna_padcap.spice: build/layout/lna_padcap.gds build/netlist/lna_padcap.spice
	signoff extract -D series= signoff/lna_padcap.toml lna_padcap
	@test -s $@

# The extracted diodes have area and perimeter alone, so the schematic's rs_int goes onto them.
build/extracted/%.rs.spice: build/extracted/%.spice build/netlist/%.spice
	python3 -m impadine.diodes $^ $@

# lna_outmatch's configuration simulates the netlist with both the heads of R_c2 and the diodes' series
# resistance, so Magic's own extraction is asked for without it.
build/extracted/lna_outmatch.spice: build/layout/lna_outmatch.gds build/netlist/lna_outmatch.spice
	signoff extract -D simulated= signoff/lna_outmatch.toml lna_outmatch
	@test -s $@

build/extracted/lna_outmatch.rs.spice: build/extracted/lna_outmatch.heads.spice build/netlist/lna_outmatch.spice
	python3 -m impadine.diodes $^ $@

typical: netlists model extract
	@for bench in sp noise noise_check supply function noiseparams model; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# RECORDS
# Runs too long or too wide for CI. Each writes a table under records/, failures too. signoff sim exits
# with 1 where a row is missed, which the table shows, and the table fails where a figure is missing.

CROSSING_BENCHES := sp noise supply
COUPLING_CASES := none c_grounds_extra=180f,c_well_extra=60f c_grounds_extra=250f,c_well_extra=60f r_join=100 r_join=10 r_join=1 l_ground=1n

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

# The square of ground returns in steps of 0.1 nH at fast_cold, in one signoff sim run over every case, with the
# two bond wires coupled at the sp bench's limit. The last line names the case of the lowest mu to 30 GHz.
GROUND_RETURNS := 0.1n,0.2n,0.3n,0.4n,0.5n,0.6n,0.7n,0.75n
GROUND_RETURNS_RUNS := build/signoff/ground_returns.sim.sp

ground-returns: netlists extract
	rm -f $(GROUND_RETURNS_RUNS)/spec/values.csv
	signoff sim records/ground_returns.toml sp --corner fast_cold --samples 0 -j 4 \
	  --at l_ground_in=$(GROUND_RETURNS) --at l_ground_out=$(GROUND_RETURNS) --at 'k_ground=0,{k_ground_limit}' || [ $$? = 1 ]
	python3 -m impadine.records records/ground_returns.toml mu,f_mu,mu_30g,f_mu_30g \
	  --title "Written by make ground-returns from signoff sim records/ground_returns.toml sp --corner fast_cold over the square of ground returns, k_ground at 0 and at k_ground_limit of benches/sp.sp." \
	  --values - $(GROUND_RETURNS_RUNS)/spec/values.csv > records/ground_returns.md
	awk -F, '$$1 == "mu_30g" && (low == "" || $$3 < low) { low = $$3; where = $$2 } $$1 == "f_mu_30g" { frequency[$$2] = $$3 } \
	  END { printf "\nThe lowest mu to 30 GHz is %.4g at %.3g GHz, at %s.\n", low, frequency[where], where }' \
	  $(GROUND_RETURNS_RUNS)/spec/values.csv >> records/ground_returns.md

# S-parameters at 2.14 GHz and the supply current with en held low, at every corner, for the datasheet.
# Every diode of lna_padcap's schematic scaled, from a quarter to four times the drawn size, at tt.
ESD_SCALES := 0.25 0.5 1 2 4
ESD_ROWS := esd_positive_vdd,esd_negative_vdd,esd_positive_vss_in,esd_negative_vss_in,esd_positive_vss_out,esd_negative_vss_out,esd_diode_breakdown,esd_rfout_positive_vss_in,esd_rfout_diode_breakdown,s11,s21,nf

esd-size: netlists extract
	@mkdir -p build/records/esd_size
	@set -e; for scale in $(ESD_SCALES); do \
	  python3 -m impadine.esdscale build/netlist/subckt/lna_padcap.spice $$scale build/records/esd_size/lna_padcap_$$scale.spice; \
	  rm -rf build/signoff/esd_size_$$scale; \
	  signoff sim -D padcap=build/records/esd_size/lna_padcap_$$scale.spice records/pad_network.toml esd sp noise \
	    --corner tt --samples 0 --out build/signoff/esd_size_$$scale || [ $$? = 1 ]; \
	done
	python3 -m impadine.records records/pad_network.toml $(ESD_ROWS) \
	  --title "Written by make esd-size from signoff sim records/pad_network.toml esd sp noise --corner tt, every diode of lna_padcap's schematic scaled by the factor in the first column." \
	  $(foreach scale,$(ESD_SCALES),--values "diodes x$(scale)" build/signoff/esd_size_$(scale)/spec/values.csv) > records/esd_size.md

# The ground pair of lna_padcap's schematic alone scaled: every zap at tt, and mu over the sp bench's grid
# of ground returns at fast_cold.
PAIR_SCALES := 1 2 4 6 8 16
PAIR_ROWS := esd_positive_vdd,esd_negative_vdd,esd_positive_vss_in,esd_negative_vss_in,esd_positive_vss_out,esd_negative_vss_out,esd_diode_breakdown,esd_rfout_positive_vss_in,esd_rfout_diode_breakdown
PAIR_GROUND_ROWS := esd_vdd_vss_in_positive_vdd,esd_vdd_vss_in_negative_vdd,esd_vdd_vss_in_positive_vss_in,esd_vdd_vss_in_negative_vss_in,esd_vdd_vss_in_positive_vss_out,esd_vdd_vss_in_negative_vss_out

pair-size: netlists extract
	@mkdir -p build/records/pair_size
	@set -e; for scale in $(PAIR_SCALES); do \
	  python3 -m impadine.esdscale --pair build/netlist/subckt/lna_padcap.spice $$scale build/records/pair_size/lna_padcap_$$scale.spice; \
	  rm -rf build/signoff/pair_size_$$scale build/signoff/pair_size_mu_$$scale; \
	  signoff sim -D padcap=build/records/pair_size/lna_padcap_$$scale.spice records/pad_network.toml esd \
	    --corner tt --samples 0 --out build/signoff/pair_size_$$scale || [ $$? = 1 ]; \
	  signoff sim -D padcap=build/records/pair_size/lna_padcap_$$scale.spice records/pad_network.toml sp \
	    --corner fast_cold --samples 0 --out build/signoff/pair_size_mu_$$scale || [ $$? = 1 ]; \
	done
	python3 -m impadine.records records/pad_network.toml $(PAIR_ROWS) \
	  --title "Written by make pair-size from signoff sim records/pad_network.toml esd --corner tt, the ground pair of lna_padcap's schematic scaled by the factor in the first column." \
	  $(foreach scale,$(PAIR_SCALES),--values "pair x$(scale)" build/signoff/pair_size_$(scale)/spec/values.csv) > records/pair_size.md
	echo >> records/pair_size.md
	python3 -m impadine.records records/pad_network.toml $(PAIR_GROUND_ROWS) \
	  --title "Peak voltage from vdd to vss_in in the same runs." \
	  $(foreach scale,$(PAIR_SCALES),--values "pair x$(scale)" build/signoff/pair_size_$(scale)/spec/values.csv) >> records/pair_size.md
	echo >> records/pair_size.md
	python3 -m impadine.records records/pad_network.toml mu_grid,mu_floor \
	  --title "Written by make pair-size from signoff sim records/pad_network.toml sp --corner fast_cold." \
	  $(foreach scale,$(PAIR_SCALES),--values "pair x$(scale)" build/signoff/pair_size_mu_$(scale)/spec/values.csv) >> records/pair_size.md

# The well between each stripe and its taps at its low-injection sheet, added to each diode's series
# resistance, against the diodes as built, every zap at every corner. The pad stripes keep 1.0 um from their
# taps and the pair's 0.5 um, with taps on both sides of every 20 um stripe.
WELL_SERIES := --series 'XD_down=sw_pw_rs*0.025/4' --series 'XD_up=sw_rnw*0.025/4' \
  --series 'XD_gnd_out=sw_rnw*0.0125' --series 'XD_gnd_in=sw_rnw*0.0125'

well-resistance: netlists extract
	@mkdir -p build/records/well
	python3 -m impadine.esdscale build/netlist/subckt/lna_padcap.spice 1 build/records/well/lna_padcap_well.spice $(WELL_SERIES)
	@set -e; for case in built well; do \
	  padcap=build/netlist/subckt/lna_padcap.spice; [ $$case = built ] || padcap=build/records/well/lna_padcap_well.spice; \
	  rm -rf build/signoff/well_$$case; \
	  signoff sim -D padcap=$$padcap records/pad_network.toml esd --samples 0 --out build/signoff/well_$$case || [ $$? = 1 ]; \
	done
	python3 -m impadine.records records/pad_network.toml $(PAIR_ROWS) \
	  --title "Written by make well-resistance from signoff sim records/pad_network.toml esd, lna_padcap's schematic as built and with the low-injection resistance of the well between each stripe and its taps added to its diodes." \
	  --values "as built" build/signoff/well_built/spec/values.csv \
	  --values "with the wells" build/signoff/well_well/spec/values.csv > records/well_resistance.md

# The down diode's anode in the p-substrate on vss_out, against the built one in the vss_in p-well.
down-diode-ground: netlists extract
	@mkdir -p build/records/down_diode
	sed '/^XD_down /s/^XD_down vss pad /XD_down sub pad /' build/netlist/subckt/lna_padcap.spice > build/records/down_diode/lna_padcap_sub.spice
	@grep -q '^XD_down sub pad ' build/records/down_diode/lna_padcap_sub.spice
	@set -e; for ground in vss sub; do \
	  padcap=build/netlist/subckt/lna_padcap.spice; [ $$ground = vss ] || padcap=build/records/down_diode/lna_padcap_sub.spice; \
	  rm -rf build/signoff/down_diode_$$ground; \
	  signoff sim -D padcap=$$padcap records/pad_network.toml sp esd --samples 0 --out build/signoff/down_diode_$$ground || [ $$? = 1 ]; \
	done
	python3 -m impadine.records records/pad_network.toml mu,mu_floor,s11,s21,esd_negative_vss_in,esd_negative_vss_out \
	  --title "Written by make down-diode-ground from signoff sim records/pad_network.toml sp esd, lna_padcap's schematic with the down diode's anode on vss (vss_in, as built) and on sub (vss_out)." \
	  --values "anode on vss_in" build/signoff/down_diode_vss/spec/values.csv \
	  --values "anode on vss_out" build/signoff/down_diode_sub/spec/values.csv > records/down_diode_ground.md

# The kit's clamp alone on supply ramps of 0.1 to 5 us at every corner, for the ramp that the datasheet asks.
CLAMP_RAMPS := 100n,1u,3u,5u

clamp-ramp:
	rm -f build/signoff/clamp_ramp.sim.clamp_ramp/spec/values.csv
	signoff sim records/clamp_ramp.toml clamp_ramp --samples 0 --at t_ramp=$(CLAMP_RAMPS) || [ $$? = 1 ]
	python3 -m impadine.records records/clamp_ramp.toml ramp_peak \
	  --title "Written by make clamp-ramp from signoff sim records/clamp_ramp.toml clamp_ramp --samples 0 --at t_ramp=$(CLAMP_RAMPS)." \
	  --values - build/signoff/clamp_ramp.sim.clamp_ramp/spec/values.csv > records/clamp_ramp.md

enable-off: netlists extract
	rm -f build/signoff/enable_off.sim.enable_off/spec/values.csv
	signoff sim records/enable_off.toml enable_off --samples 0 || [ $$? = 1 ]
	python3 -m impadine.records records/enable_off.toml s11_off,s21_off,s12_off,s22_off,idd_off \
	  --title "Written by make enable-off from signoff sim records/enable_off.toml enable_off --samples 0." \
	  --values - build/signoff/enable_off.sim.enable_off/spec/values.csv > records/enable_off.md

# Curves at the four corners on the drawn cells, then the plots. The compression and two-tone plots read
# make budget's model runs at every corner and the two-tone record, so make budget and make two-tone come first.
DATASHEET_PLOTS := sp,noise,compression,two_tone,layout
CURVE_BENCHES := curves_sp curves_noise

datasheet: netlists extract
	@set -e; for bench in $(CURVE_BENCHES); do \
	  rm -rf build/signoff/curves.sim.$$bench; \
	  signoff sim records/curves.toml $$bench --samples 0 || [ $$? = 1 ]; \
	done
	python3 -m impadine.datasheet --out doc/plots --plots $(DATASHEET_PLOTS) \
	  --model-corners tt,slow_hot,slow_cold,fast_cold --model $(BUDGET_MODEL)/spec/model \
	  --model-run "signoff sim $(CONFIG) model --samples 0 (make budget)"

# Each target runs the model bench into its own folder, so that another model run of $(CONFIG) in its
# default folder neither blocks it nor is read by it. A model figure that the run does not leave fails the
# budget, and is written into the two-tone record as missing.
BUDGET_MODEL := build/signoff/budget.model
BUDGET_CORNERS := tt slow_hot slow_cold fast_cold
TWO_TONE_MODEL := build/signoff/two_tone.model
TWO_TONE_RUNS := build/signoff/two_tone.sim.two_tone
TWO_TONE_IDLE := build/signoff/two_tone.idle
TWO_TONE_POWERS := -35,-30,-25
TWO_TONE_STEPS := 64,128

budget: netlists extract model
	rm -rf $(BUDGET_MODEL)
	signoff sim $(CONFIG) model --samples 0 -j 4 --out $(BUDGET_MODEL) || [ $$? = 1 ]
	python3 -m impadine.budget records/budget.toml $(BUDGET_CORNERS:%=$(BUDGET_MODEL)/spec/model/%/model.json) \
	  --title "Written by make budget from records/budget.toml and signoff sim $(CONFIG) model --samples 0." \
	  --output records/budget.md

# Every tone power runs at the bench's step and at half of it, and the record compares the two. The run with
# both tones off leaves the tone rows unmeasured, so it exits 1, and gives the pad's DC alone.
two-tone: netlists extract model
	rm -rf $(TWO_TONE_MODEL) $(TWO_TONE_IDLE) $(TWO_TONE_RUNS)/spec/values.csv
	signoff sim records/two_tone.toml two_tone --corner tt --at p_tone_dbm=$(TWO_TONE_POWERS) \
	  --at steps_per_cycle=$(TWO_TONE_STEPS) -j 4 || [ $$? = 1 ]
	signoff sim records/two_tone.toml two_tone --corner tt --at tone_scale=0 --out $(TWO_TONE_IDLE) || [ $$? = 1 ]
	signoff sim $(CONFIG) model --corner tt --out $(TWO_TONE_MODEL) || echo "two-tone: the model bench failed"
	python3 -m impadine.twotone record $(TWO_TONE_RUNS)/spec/values.csv --powers=$(TWO_TONE_POWERS) \
	  --steps=$(TWO_TONE_STEPS) --model $(TWO_TONE_MODEL)/spec/model/tt/model.json --config records/two_tone.toml \
	  --idle $(TWO_TONE_IDLE)/spec/values.csv \
	  --title "Written by make two-tone from signoff sim records/two_tone.toml two_tone --corner tt at tone powers of $(TWO_TONE_POWERS) dBm and with tone_scale=0, and signoff sim $(CONFIG) model --corner tt." \
	  --output records/two_tone.md --csv build/records/two_tone.csv

test:
	python3 -m pytest -q tests

clean:
	rm -rf build spec
