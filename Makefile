# sram16x16 build, benches and sign-off
PYTHON ?= python3
CONFIG ?= signoff/sram16x16.toml
CORNER ?= tt
SAMPLES ?= 0
JOBS ?= 7

GENERATED = spice/column.spice spice/column_pair.spice spice/core.spice spice/sram16x16.spice spice/decoder.spice \
	benches/macro_pattern.sp benches/power.sp benches/column_read.sp benches/column_access.sp benches/standby.sp \
	benches/idle.sp

BENCHES = hold_snm write_margin latch_offset column_read macro_pattern standby power vmin \
	decoder_walk control_timing setup_hold idle test_mode weak_read model_access bist_bench bist_reset bist_flow

.PHONY: all netlists sizing layout plots setup test signoff clean $(BENCHES)

all: netlists sizing layout

netlists: $(GENERATED)

# gm/ID and delay tables, about two minutes of ngspice
sizing:
	$(PYTHON) sizing/generate.py

# the drawn column pair, build/gds/column_pair.gds
layout:
	$(PYTHON) layout/column_pair.py

# picture of the drawn pair, committed as doc/column_pair.png
plots: layout
	$(PYTHON) layout/plot.py

spice/decoder.spice: spice/make_decoder.py
	$(PYTHON) spice/make_decoder.py

spice/column.spice spice/column_pair.spice spice/core.spice spice/sram16x16.spice: spice/generate.py spice/bitcell.spice spice/precharge.spice spice/write_driver.spice spice/sense_latch.spice spice/replica_column.spice
	$(PYTHON) spice/generate.py

benches/macro_pattern.sp benches/power.sp benches/column_read.sp benches/column_access.sp benches/standby.sp benches/idle.sp: benches/make_decks.py measure/pattern.py measure/sense_margin.py spice/bitcell.spice
	$(PYTHON) benches/make_decks.py

setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit $$?; \
	done

# one bench at one corner, for example: make macro_pattern CORNER=ss
$(BENCHES): netlists layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf build

# real-number model sweeps, outside CI: doc/shmoo.csv and doc/shmoo.png, doc/test_mode_sweep.csv
.PHONY: shmoo test_mode_sweep

shmoo: netlists layout
	$(PYTHON) model/sweeps.py shmoo -j 2

test_mode_sweep: netlists layout
	$(PYTHON) model/sweeps.py test_mode -j 2

# systematic offset of the drawn latch at the five corners, outside CI (about 14 core-minutes)
.PHONY: latch_systematic

latch_systematic: netlists layout
	signoff sim -j 2 signoff/dev/latch_systematic.toml latch_systematic --corner tt,ss,ff,sf,fs

# the test-mode bench at ss at 25 MHz with 60% duty and at 50 MHz with 40% duty, outside CI
.PHONY: test_mode_clocks

test_mode_clocks: netlists layout
	signoff sim -j 2 signoff/dev/test_mode_clocks.toml test_mode_25mhz --corner ss
	signoff sim -j 2 signoff/dev/test_mode_clocks.toml test_mode_short_high --corner ss

# writes that overrun their 50 MHz cycle at 1.2 V, then 25 MHz, outside CI
.PHONY: overrun

overrun: netlists layout
	signoff sim -j 1 signoff/dev/overrun.toml overrun --corner tt

# power-up, setup and hold of the real-number model in Icarus, at each corner of model/setup_hold.csv
.PHONY: model_timing

model_timing:
	for corner in tt ss ff sf fs; do $(PYTHON) benches/model_timing.py --corner $$corner || exit 1; done

# the data step against a write of 0 into a cell 3 sigma weak for it, at the five corners, outside CI
.PHONY: data_step_worst

data_step_worst: netlists layout
	signoff sim -j 2 signoff/dev/data_step_worst.toml data_step_worst --corner tt,ss,ff,sf,fs

# the full search of setup and hold at the five corners, two ngspice runs at once, outside CI (about 80 core-minutes)
.PHONY: setup_hold_full

setup_hold_full: netlists layout
	signoff sim -j 2 signoff/dev/setup_hold.toml setup_hold_full --corner tt,ss,ff,sf,fs

# the test_wa screen over ten fixed-seed mismatch samples at ss and sf, outside CI
# (about 70 core-minutes); prints each sample's figures
.PHONY: test_mode_mismatch

test_mode_mismatch: netlists layout
	signoff sim -j 2 --samples 10 --out build/test_mode_mismatch signoff/dev/test_mode_mismatch.toml test_mode_screen --corner ss,sf
	@grep -E "^(test_mode_misses|wa_(weak|slow|slow_mates)_mv|vwa_mv|screen_[a-z_]+) =" \
		build/test_mode_mismatch/spec/test_mode_screen/*/command.log
