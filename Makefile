PYTHON ?= python3
CORNER ?= tt
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac hd3 noise wake standby cmfb
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/filter.limits.toml | head -n 3)

.PHONY: char design typical test check

char:
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make char: no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2; }
	signoff sim signoff/filter.toml char --corner $(CORNER)
	@test -s build/char/$(CORNER).csv

build/char/tt.csv: circuit/ota.spice circuit/cmfb.spice circuit/buffer.spice circuit/trim.spice benches/char_ota.sp benches/char_blocks.sp
	$(MAKE) char CORNER=tt

design: build/char/tt.csv
	$(PYTHON) -m fleet_biquad.design build/char/tt.csv --output design/filter.spice

typical: design
	signoff sim signoff/filter.toml $(BENCHES) --corner tt

test:
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; exit 1; fi; exit $$status

check: test
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || exit 1; \
	done
