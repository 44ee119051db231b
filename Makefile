# ----------------------------------------------------------------------------
# Makefile    Size tables, netlists, layouts and sign-off
# ----------------------------------------------------------------------------

CELLS    := csa column_bias leakage_loop
DRAWN    := csa
KIT      := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# The kit's own .spiceinit finds its models through PDK, which a machine
# may set to another kit, so the project sets it.
PDK      := $(KIT)
export PDK
JOBS     ?= $(shell nproc)
export JOBS

MODELS        := sg13_lv_nmos sg13_lv_pmos
TABLE_CORNERS := tt ss ff
TABLE_TEMPS   := -20 27

TABLES   := $(foreach model,$(MODELS),$(foreach corner,$(TABLE_CORNERS),$(foreach temp,$(TABLE_TEMPS),build/tables/$(model)_$(corner)_$(temp).db)))
SIZES    := $(CELLS:%=build/sizes/%.csv)
NETLISTS := $(CELLS:%=build/netlists/%.spice)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

SIZER    := sizer/sizes.tcl sizer/sizer.tcl sizer/tables.tcl
TABLES_BUILT := build/tables/complete

.PHONY: all tables sizes netlists layouts signoff test check-invariant bench-sizer behavioural behavioural-loop alternatives tot-spread loop budget crossings bwlim-step noise views curves clean
.DELETE_ON_ERROR:
.SECONDARY:
.SUFFIXES:

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: check-invariant signoff

tables:
	$(MAKE) --no-print-directory -j$(JOBS) $(TABLES)

sizes: $(SIZES)

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

signoff: $(SIZES) $(NETLISTS) $(LAYOUTS)
	signoff run -j $(JOBS) signoff/pixel.toml

test: $(NETLISTS)
	tclsh tests/run.tcl

# The check rewrites the sizer:invariant rows of signoff/pending and fails
# when they change, so a new miss stops the build until it is committed.
check-invariant: $(TABLES_BUILT)
	tclsh sizer/check_invariant.tcl $(KIT) build/tables build/invariant signoff/pending $(wildcard design/*.tcl) sizer/trials.tcl

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Design aids
# ----------------------------------------------------------------------------

BEHAVIOURAL_CORNERS := ss_-20 ss_27 tt_-20 tt_27 ff_-20 ff_27

behavioural: $(BEHAVIOURAL_CORNERS:%=build/behavioural/%/report.txt)

BEHAVIOURAL_LOOP_CORNERS := ss_-20 tt_27

behavioural-loop: $(BEHAVIOURAL_LOOP_CORNERS:%=build/behavioural_loop/%/report.txt)

# The committed pictures in views/ are made here from the built layouts.
views: $(DRAWN:%=views/%.png)

views/%.png: build/gds/%.gds layout/view.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/view.py -rd gds=$< -rd png=$@

# The committed gm/ID curves in doc/curves/ from the tt, 27 C tables.
curves: $(TABLES_BUILT)
	tclsh sizer/curves.tcl build/tables doc/curves build/curves $(MODELS)

# The csa's M1 and M2 alternatives at ss, -20 C on the schematic.
alternatives: build/sizes/csa.csv
	tclsh benches/study/csa_alternatives.tcl build/sizes/csa.csv ss -20 build/study/alternatives

# The leakage loop at six corners, the two-hit transient at the fast and
# the slow corner, the gain and the noise that the loop costs, and the
# power-up with and without its reset, each on the schematic netlists.
loop: $(NETLISTS)
	tclsh benches/loop/corners.tcl build/netlists build/loop/corners
	tclsh benches/loop/two_hit.tcl build/netlists build/loop/two_hit/ff_27 ff 27
	tclsh benches/loop/two_hit.tcl build/netlists build/loop/two_hit/ss_-20 ss -20
	tclsh benches/loop/gain.tcl build/netlists build/loop/gain
	tclsh benches/loop/noise.tcl build/netlists build/loop/noise
	tclsh benches/loop/power_up.tcl build/netlists build/loop/power_up

# signoff ends a part whose row misses with exit 1, which the runner takes
# as a finding. It fails on any missing figure or sample.
tot-spread: $(NETLISTS)
	tclsh benches/study/tot_spread.tcl build/study/tot_spread $(JOBS)

# The extracted netlist is the one signoff simulates, written by its extract
# command so that the timing runs see the same parasitics. Its logs go to a
# folder of their own, since by default it empties the sign-off report.
budget: $(NETLISTS) $(LAYOUTS)
	signoff extract signoff/pixel.toml csa --out build/signoff/extract
	tclsh benches/timing/budget.tcl build/extracted/csa.spice build/budget

# signoff ends a study that misses a row with exit 1, which is a finding to
# report and no broken run. The report fails on any figure that is missing.
crossings: $(NETLISTS) $(LAYOUTS)
	signoff run -j $(JOBS) benches/crossings/crossings.toml || test $$? -eq 1
	tclsh benches/crossings/report.tcl build/signoff/crossings doc/crossings.rst

bwlim-step: $(NETLISTS) $(LAYOUTS)
	signoff extract signoff/pixel.toml csa --out build/signoff/extract
	tclsh benches/study/bwlim_step.tcl build/extracted/csa.spice tt 27 build/study/bwlim_step

# The extracted csa with the column bias at transistor level. The column's
# supplies and reference currents are read from its own deck.
noise: $(NETLISTS) $(LAYOUTS)
	signoff extract signoff/pixel.toml csa --out build/signoff/extract
	tclsh benches/noise/run.tcl build/extracted/csa.spice build/netlists benches/column/column.sp build/noise/run

# A benchmark and no test: it builds every table again in build/bench with
# two runs at once and writes its figures into doc/sizer.rst.
bench-sizer:
	tclsh sizer/bench.tcl $(KIT) 2 build/bench doc/sizer.rst

build/behavioural/%/report.txt: benches/behavioural/csa_behavioural.sp benches/behavioural/run.tcl benches/measure.tcl
	tclsh benches/behavioural/run.tcl $(firstword $(subst _, ,$*)) $(lastword $(subst _, ,$*)) $(@D)

build/behavioural_loop/%/report.txt: benches/behavioural/loop_behavioural.sp benches/behavioural/loop_run.tcl benches/measure.tcl benches/spice.tcl
	tclsh benches/behavioural/loop_run.tcl $(firstword $(subst _, ,$*)) $(lastword $(subst _, ,$*)) $(@D)

# ----------------------------------------------------------------------------
# Products
# ----------------------------------------------------------------------------

# Each table is one ngspice run on one thread, so the tables are made by a
# parallel make of their own, one run a core, whichever way make was called.
$(TABLES_BUILT): sizer/tables.tcl sizer/make_table.tcl
	$(MAKE) --no-print-directory -j$(JOBS) $(TABLES)
	touch $@

define table_rule
build/tables/$(1)_$(2)_$(3).db: sizer/tables.tcl sizer/make_table.tcl
	tclsh sizer/make_table.tcl $(KIT) $(1) $(2) $(3) $$@ build/tables/work/$(1)_$(2)_$(3)
endef
$(foreach model,$(MODELS),$(foreach corner,$(TABLE_CORNERS),$(foreach temp,$(TABLE_TEMPS),$(eval $(call table_rule,$(model),$(corner),$(temp))))))

build/sizes/%.csv: design/%.tcl $(SIZER) sizer/write_sizes.tcl $(TABLES_BUILT)
	tclsh sizer/write_sizes.tcl $(KIT) $< build/tables $@

build/netlists/%.spice: netlists/%.spice build/sizes/%.csv $(SIZER) sizer/fill_netlist.tcl
	tclsh sizer/fill_netlist.tcl $(KIT) netlists/$*.spice build/sizes/$*.csv $@

# A script that ends without writing its output still exits 0, so the old
# layout is removed first and a missing or empty one fails here. The kit's
# PCell library writes and deletes a fixed file in TMPDIR as it starts, so
# each layout run gets a folder of its own, or two runs at once can lose it.
build/gds/%.gds: layout/%.py layout/draw.py build/sizes/%.csv
	@mkdir -p $(@D) build/tmp/$*
	rm -f $@
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$*.py -rd sizes=build/sizes/$*.csv -rd output=$@
	@test -s $@ || { echo "make: layout/$*.py wrote no $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# Without these rules a missing source shows only as "no rule to make" the
# product, so each one names the file that is missing.
design/%.tcl:
	@echo "make: design file $@ is missing" >&2; exit 1

netlists/%.spice:
	@echo "make: netlist template $@ is missing" >&2; exit 1

layout/%.py:
	@echo "make: layout script $@ is missing" >&2; exit 1
