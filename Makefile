PYTHON ?= python3
CORNER ?= tt
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac hd3 noise wake standby cmfb
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/filter.limits.toml | head -n 3)
CHECK_CORNER = @echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make $@: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2; }
CORE := build/layout/biquad_extracted.spice
# corners that only the design and the sweeps characterise: the locked ones at their other temperatures, and process alone
SWEEP_CORNERS := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name = / { gsub(/"/, "", $$3); print $$3 }' runs/sweeps.toml)

.PHONY: char design typical test check layout draw extract buffer packages tables layout-image crossings plots datasheet model sweeps headroom junctions

char:
	@echo " $(CORNERS) $(SWEEP_CORNERS) " | grep -q " $(CORNER) " || { echo "make char: no corner '$(CORNER)'; the corners are: $(CORNERS) $(SWEEP_CORNERS)" >&2; exit 2; }
	signoff sim $(if $(filter $(CORNER),$(CORNERS)),signoff/filter.toml,runs/sweeps.toml) char --corner $(CORNER)
	@test -s build/char/$(CORNER).csv

# the model fitted to the blocks at one corner against the whole filter's transistors, with the drawn core;
# sign-off's verdict is printed after the model's table, which a missed limit must not hide
model: $(CORE)
	$(CHECK_CORNER)
	@mkdir -p build/model; signoff sim signoff/filter.toml model --corner $(CORNER) --out build/model/$(CORNER) > build/model/$(CORNER).log 2>&1; \
	status=$$?; \
	sed -n '/^model at /,$$p' build/model/$(CORNER)/spec/model/$(CORNER)/command.log 2>/dev/null || echo "make model: no model table" >&2; \
	cat build/model/$(CORNER).log; exit $$status

# the long jobs, recorded in runs/, with JOBS simulations at a time
JOBS ?= 2

sweeps: $(CORE)
	$(PYTHON) -m fleet_biquad.sweeps -j $(JOBS)

# each corner's characterisation; the trim range is centred between ss_1v71_m40 at 85 C and ff_1v89_85 at -40 C
CHAR_SOURCES := circuit/ota.spice circuit/cmfb.spice circuit/buffer.spice circuit/trim.spice benches/char_ota.sp benches/char_blocks.sp \
	fleet_biquad/characterise.py signoff/filter.limits.toml runs/sweeps.toml
SPREAD_CORNERS := ss_1v71_85 ff_1v89_m40

build/char/%.csv: $(CHAR_SOURCES)
	$(MAKE) char CORNER=$*

# every corner's characterisation, which the digests of the sweep records cover
tables: $(CORNERS:%=build/char/%.csv) $(SWEEP_CORNERS:%=build/char/%.csv)

design: build/char/tt.csv $(SPREAD_CORNERS:%=build/char/%.csv)
	$(PYTHON) -m fleet_biquad.design build/char/tt.csv --output design/filter.spice

# the biquad core: draw, match and extract it, design again with its extracted wiring, then draw and extract the result,
# and print each integrating node's wiring and each differential pair's capacitance side by side
CORE_NETLISTS := design/filter.spice circuit/ota.spice circuit/cmfb.spice circuit/trim.spice circuit/biquad.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# each trim array extracted alone, for its bits' centroids
TRIM_POSITIONS := --positions xtrim1=build/layout/positions/flat_trim1.ext xtrim2=build/layout/positions/flat_trim2.ext

# make model and make sweeps read the extracted core, which make layout makes again when anything it comes from is newer
$(CORE): $(CORE_NETLISTS) $(wildcard layout/*.tcl) fleet_biquad/mim_overlap.py fleet_biquad/design.py fleet_biquad/extraction.py \
		build/char/tt.csv $(SPREAD_CORNERS:%=build/char/%.csv)
	$(MAKE) layout

# the Python packages, installed only when one is missing
packages:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

layout: packages design buffer
	$(MAKE) draw extract
	$(PYTHON) -m fleet_biquad.design build/char/tt.csv --extracted build/layout/biquad_extracted.spice --output design/filter.spice
	$(MAKE) draw extract
	$(PYTHON) -m fleet_biquad.extraction build/layout/biquad_extracted.spice $(TRIM_POSITIONS)

# the core's scripts read their sizes from the netlists and design/filter.spice
draw:
	@mkdir -p build/layout
	rm -f build/layout/biquad.gds
	$(MAGIC) layout/biquad.tcl < /dev/null > build/layout/magic.log 2>&1; \
	grep '^layout:' build/layout/magic.log || { tail -n 20 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/biquad.gds

# the pair of output buffers, drawn alone for its own configuration
buffer:
	@mkdir -p build/buffer
	$(MAGIC) layout/buffer.tcl < /dev/null > build/buffer/magic.log 2>&1; \
	grep '^layout:' build/buffer/magic.log || { tail -n 20 build/buffer/magic.log >&2; exit 1; }
	@test -s build/buffer/buffers.gds

# Magic's netlist less the coupling across each MIM's own plates, which every bench and the design read
extract:
	signoff extract signoff/filter.toml biquad -D core_netlist=
	$(PYTHON) -m fleet_biquad.mim_overlap build/extracted/biquad.spice --output build/layout/biquad_extracted.spice
	$(MAGIC) layout/positions.tcl < /dev/null > build/layout/positions.log 2>&1
	@test -s build/layout/positions/flat_trim1.ext && test -s build/layout/positions/flat_trim2.ext

layout-image: doc/biquad_layout.png

doc/biquad_layout.png: build/layout/biquad.gds layout/image.py
	klayout -zz -r layout/image.py -rd gds=$< -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
		-rd png=$@ -rd width=980 -rd height=1600

# the specification's crossings beyond the locked corners, run outside CI and recorded in the design notes
CROSSINGS := ss_1v71_m40,ff_1v71_85,ss_1v71_m40_passives_low,ff_1v89_85_passives_high

crossings:
	signoff sim benches/crossings.toml char $(BENCHES) --corner $(CROSSINGS) -j 4 --out build/crossings

plots:
	$(PYTHON) -m fleet_biquad.plots build/signoff/filter/spec --records runs --output doc

# the datasheet's characteristics table from the values of the last signoff run of each configuration
datasheet:
	$(PYTHON) -m fleet_biquad.datasheet --filter build/signoff/filter/spec/values.csv --core build/signoff/biquad/spec/values.csv --output doc/characteristics.rst

# Vds less Vdsat of every saturated device and the overdrive of every switch that is on, at input common modes
# of 1.0, 1.1 and 1.2 V, on the whole filter's schematic; outside CI, so its configuration is under benches/
headroom:
	$(CHECK_CORNER)
	signoff sim benches/headroom.toml headroom --corner $(CORNER) --schematic --out build/headroom/$(CORNER)
	$(PYTHON) -m fleet_biquad.headroom --report build/headroom/$(CORNER)/spec/headroom/$(CORNER)

# the follower's well junction expressions against the kit's diodes, in small signal
junctions:
	signoff sim benches/headroom.toml junctions --corner $(CORNER) --out build/junctions

typical: layout
	signoff sim signoff/filter.toml $(BENCHES) --corner tt

test: packages tables
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; exit 1; fi; exit $$status

check: test
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || exit 1; \
	done

# each block's share of the output offset; the device names it shifts are the schematic's,
# and its own folder keeps it from emptying the sign-off reports
.PHONY: offset-share
offset-share:
	signoff sim signoff/filter.toml offset_share --corner tt --schematic --out build/offset-share
