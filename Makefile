MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH = tclsh
SIGNOFF = signoff
VARIANTS = finger stack
LOG = build/log

.PHONY: all leaf schematics arrays layout pictures char char-check geometry-table geometry-plot pareto pareto-random front loop-plot size corners netlist signoff $(addprefix signoff-,$(VARIANTS)) test clean

all: leaf schematics arrays layout netlist signoff

# LAYOUT
# Magic prints every box it paints, so its output goes to a log and only
# the lines naming finished cells are shown.
leaf:
	@mkdir -p $(LOG)
	@$(MAGIC) layout/leaf.tcl > $(LOG)/leaf.log 2>&1 || { tail -20 $(LOG)/leaf.log; exit 1; }
	@grep '^leaf ' $(LOG)/leaf.log

arrays: leaf
	@mkdir -p $(LOG)
	@$(MAGIC) layout/tile.tcl > $(LOG)/tile.log 2>&1 || { tail -20 $(LOG)/tile.log; exit 1; }
	@grep '^array ' $(LOG)/tile.log

# The block is tiled once per variant, each in a Magic run of its own,
# since both top cells are named sbcs.
layout: leaf
	bin/omeris layout

# The pictures of both variants in doc/ are committed, and this rule
# draws them afresh from the built layouts.
pictures: layout
	@for variant in $(VARIANTS); do \
	    $${PYTHON_EXE:-python3} doc/layout_picture.py gds=build/gds/sbcs_$$variant.gds cell=sbcs \
	        out=doc/sbcs_$${variant}_layout.png || exit 1; \
	done

# SCHEMATICS
schematics:
	$(TCLSH) design/arrays/schematic.tcl

# CHARACTERISATION
# The tables in tests/cases are committed, and omeris char writes them only
# when told to. The check writes them afresh into build/ and fails on any
# difference, so a changed kit or simulator shows.
char:
	bin/omeris char -out tests/cases

char-check:
	bin/omeris char -out build/char/tables
	@for table in tt ss ff geometry; do \
	    cmp -s tests/cases/char_$$table.tcl build/char/tables/char_$$table.tcl || \
	    { echo "tests/cases/char_$$table.tcl differs from a fresh omeris char"; exit 1; }; \
	done

# The grid's table and plot in doc/ are committed, and these rules type and
# draw them afresh from the committed grid.
geometry-table:
	$(PYTHON) doc/geometry_table.py tests/cases/char_geometry.tcl doc/char_geometry_values.rst

geometry-plot:
	$(PYTHON) doc/isq_plot.py tests/cases/char_geometry.tcl doc/isq_geometry.png

# SEARCH
# The searches take minutes and are run by hand. Their archives, the plot of
# both fronts and the nine-corner table of the chosen point are committed,
# and each rule names the committed file, since the commands write under
# build/ by default.
SEED = 1
EVALUATIONS = 400

pareto:
	bin/omeris pareto -seed $(SEED) -evaluations $(EVALUATIONS) -out design/sbcs/archive.tcl

pareto-random:
	bin/omeris pareto -seed $(SEED) -evaluations $(EVALUATIONS) -search random -out design/sbcs/archive_random.tcl

front:
	python3 doc/pareto_front.py design/sbcs/archive.tcl design/sbcs/archive_random.tcl doc/pareto_front.png

# The plot of the loop bench is committed, and this rule draws it afresh
# from the points of the last sign-off run of the finger variant.
PYTHON ?= python3
LOOP_RUNS = build/signoff/sbcs-finger/spec/loop

loop-plot:
	$(PYTHON) doc/loop_plot.py tt=$(LOOP_RUNS)/tt_vdd_3.3/loop_points.txt \
	    ss_cold=$(LOOP_RUNS)/ss_cold_vdd_3.3/loop_points.txt \
	    ff_hot=$(LOOP_RUNS)/ff_hot_vdd_3.3/loop_points.txt doc/sbcs_loop.png

# SIZING
# The sizing is committed, and make size rewrites it from the point that the
# archive's choice rule picks. The netlists are built from it.
size:
	bin/omeris size -archive design/sbcs/archive.tcl -out design/sbcs/sizing.tcl

corners:
	bin/omeris corners -out design/sbcs/corners.md

netlist:
	bin/omeris netlist

# SIGN-OFF
# CI builds first and then signs off beside its tests, so it empties
# SIGNOFF_NEEDS and make does not rewrite built files while the tests read
# them. SIGNOFF_FLAGS passes options such as -j to each run.
SIGNOFF_NEEDS = arrays layout schematics netlist
SIGNOFF_FLAGS =

signoff: $(addprefix signoff-,$(VARIANTS))

$(addprefix signoff-,$(VARIANTS)): signoff-%: $(SIGNOFF_NEEDS)
	$(SIGNOFF) run signoff/sbcs.toml -D variant=$* $(SIGNOFF_FLAGS)

# TESTS
test:
	@$(TCLSH) tests/all.tcl

clean:
	rm -rf build
