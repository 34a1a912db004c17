PYTHON ?= python3
CORNER ?= tt
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac hd3 noise wake standby cmfb
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/filter.limits.toml | head -n 3)
CHECK_CORNER = @echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make $@: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2; }

.PHONY: char design typical test check layout draw extract layout-image crossings plots datasheet model sweeps headroom junctions

char:
	$(CHECK_CORNER)
	signoff sim signoff/filter.toml char --corner $(CORNER)
	@test -s build/char/$(CORNER).csv

# the model fitted to the blocks at one corner against the whole filter's transistors, with the drawn core
model:
	$(CHECK_CORNER)
	@test -s build/layout/biquad.gds || { echo "make model: no drawn core; run make layout" >&2; exit 1; }
	signoff sim signoff/filter.toml model --corner $(CORNER) --out build/model
	@sed -n '/^model at /,$$p' build/model/spec/model/$(CORNER)/command.log

# the long jobs, recorded in runs/, with JOBS simulations at a time
JOBS ?= 2

sweeps:
	@test -s build/layout/biquad.gds || { echo "make sweeps: no drawn core; run make layout" >&2; exit 1; }
	$(PYTHON) -m fleet_biquad.sweeps -j $(JOBS)

build/char/tt.csv: circuit/ota.spice circuit/cmfb.spice circuit/buffer.spice circuit/trim.spice benches/char_ota.sp benches/char_blocks.sp
	$(MAKE) char CORNER=tt

design: build/char/tt.csv
	$(PYTHON) -m fleet_biquad.design build/char/tt.csv --output design/filter.spice

# the biquad core: draw, match and extract it, design again with its extracted wiring, then draw and extract the result,
# and print each integrating node's wiring and each differential pair's capacitance side by side
CORE_NETLISTS := design/filter.spice circuit/ota.spice circuit/cmfb.spice circuit/trim.spice circuit/biquad.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: design
	$(MAKE) draw extract
	$(PYTHON) -m fleet_biquad.design build/char/tt.csv --extracted build/layout/biquad_extracted.spice --output design/filter.spice
	$(MAKE) draw extract
	$(PYTHON) -m fleet_biquad.extraction build/layout/biquad_extracted.spice

draw:
	$(PYTHON) -m fleet_biquad.layout biquad $(CORE_NETLISTS) --output build/layout/devices.tcl
	rm -f build/layout/biquad.gds
	$(MAGIC) layout/biquad.tcl < /dev/null > build/layout/magic.log 2>&1; \
	grep '^layout:' build/layout/magic.log || { tail -n 20 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/biquad.gds

# Magic's netlist less the coupling across each MIM's own plates, which every bench and the design read
extract:
	signoff extract signoff/filter.toml biquad -D core_netlist=
	$(PYTHON) -m fleet_biquad.mim_overlap build/extracted/biquad.spice --output build/layout/biquad_extracted.spice

layout-image: doc/biquad_layout.png

doc/biquad_layout.png: build/layout/biquad.gds layout/image.py
	klayout -zz -r layout/image.py -rd gds=$< -rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
		-rd png=$@ -rd width=1600 -rd height=540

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

test:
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
