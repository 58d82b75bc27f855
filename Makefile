# ==============================================================================
# Makefile    Build, tests and sign-off of the wakesram macro
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
# A whole-macro run holds about 3.5 GB. Sign-off starts the five macro runs
# first and the three retention runs only after the column samples, so eight
# jobs never hold more than five macro-size runs at once.
JOBS    ?= 8

.PHONY: all netlists layout macro test check signoff blocks crossings convergence yield clean

all: build/spice/wake_seq.spice build/netlists/spice/wakesram.spice build/netlists/spice/merged_inv_4.spice

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build/spice/wake_seq.spice: rtl/wake_seq.sv rtl/wake_seq.ys scripts/build_wake_seq.sh scripts/verilog_to_spice.py
	bash scripts/build_wake_seq.sh

# The regular netlists are committed. The build writes a second copy, which
# sign-off compares with the committed one.
build/netlists/spice/wakesram.spice: scripts/write_netlists.py spice/sense_amp.spice
	$(PYTHON) scripts/write_netlists.py --root build/netlists

# The merged cells are read from the kit's layouts as sign-off extracts them.
build/netlists/spice/merged_inv_4.spice: scripts/merge_fingers.py signoff/kit_cells.toml
	$(SIGNOFF) extract signoff/wakesram.toml $$($(PYTHON) scripts/merge_fingers.py --kit-names)
	$(PYTHON) scripts/merge_fingers.py --root build/netlists

netlists: build/netlists/spice/merged_inv_4.spice
	$(PYTHON) scripts/write_netlists.py
	$(PYTHON) scripts/merge_fingers.py

# ------------------------------------------------------------------------------
# Column layout
# ------------------------------------------------------------------------------

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/column.gds

# Magic exits 0 after a Tcl error, so the recipe checks for its output.
build/layout/column.gds: layout/column.tcl
	rm -f $@ build/layout/column.mag
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/column.tcl < /dev/null > build/layout.log 2>&1 || true
	@test -s $@ || { tail -20 build/layout.log; echo "layout: build/layout/column.gds was not written" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

macro: all layout
	$(SIGNOFF) sim signoff/wakesram.toml macro --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	$(SIGNOFF) run signoff/wakesram.toml -j $(JOBS)
	$(SIGNOFF) run signoff/column.toml -j 2

check: test signoff

# ------------------------------------------------------------------------------
# Convergence, outside sign-off
# ------------------------------------------------------------------------------

# The column and macro benches at tt with the sign-off options, then with
# reltol=1e-4, a 50 ps largest step and no bypass. Every figure must agree.
convergence: all
	$(PYTHON) scripts/convergence.py --corner tt column macro

# ------------------------------------------------------------------------------
# Block testbenches, outside sign-off
# ------------------------------------------------------------------------------

BLOCK_BENCHES = array:array_read array:array_leak array:array_write array:array_precharge \
                array:array_wordline sense:sense_decision sense:sense_refcap sense:sense_bias \
                sense:sense_delay top:top_control top:top_output top:top_hold seq:seq_wake seq:seq_header \
                seq:seq_ramp seq:seq_reset ramp:ramp_sizing

# Every testbench runs even when one misses a block budget; the target fails
# at the end if any did.
blocks: all
	@status=0; for item in $(BLOCK_BENCHES); do \
	    config=$${item%%:*}; bench=$${item#*:}; \
	    $(SIGNOFF) sim benches/blocks/$$config.toml $$bench --corner $(CORNER) --out build/blocks/$$bench || status=1; \
	done; exit $$status

# Every block testbench once at each crossing of process, supply, temperature
# and passives that the sign-off corners leave out.
CROSSINGS = ss_cold_hv ss_hot ff_hot_lv ff_cold ss_rc_low ff_rc_high

crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for item in $(BLOCK_BENCHES); do echo $$corner $$item; done; done | \
	    xargs -P 4 -L 1 sh -c 'config=$${1%%:*}; bench=$${1#*:}; \
	        $(SIGNOFF) sim benches/blocks/$$config.toml $$bench --corner $$0 --samples 0 \
	            --out build/crossings/$$0/$$bench > build/crossings/$$0.$$bench.log 2>&1 \
	        || { echo "crossings: $$bench at $$0 failed" >&2; exit 1; }'

# ------------------------------------------------------------------------------
# Mismatch spread, outside sign-off
# ------------------------------------------------------------------------------

# Seeded samples of the column at ss, fs and ss at 85 C, of the whole macro at
# ss and of the sae_window block testbench at ss, then the bitline model at the
# same corners against them. Sample k uses seed k in every set. A macro run
# holds about 3.5 GB, so the macro call gets -j 5, which keeps it to five runs
# at once.
yield: COLUMN_SAMPLES = 40
yield: MACRO_SAMPLES  = 10
yield: MACRO_JOBS     = 5
yield: YIELD_SIM      = $(SIGNOFF) sim signoff/wakesram.toml

# signoff sim exits with 1 when a sample or a corner misses a row, which is a
# result here. scripts/yield.py and scripts/model_check.py then fail on any
# run that did not finish or print a figure.
yield: all layout
	@mkdir -p build/yield
	$(YIELD_SIM) column --corner ss --samples $(COLUMN_SAMPLES) -j $(JOBS) --out build/yield/column_ss > build/yield/column_ss.log 2>&1 || test $$? -eq 1
	$(YIELD_SIM) column --corner fs --samples $(COLUMN_SAMPLES) -j $(JOBS) --out build/yield/column_fs > build/yield/column_fs.log 2>&1 || test $$? -eq 1
	$(YIELD_SIM) column --corner ss --at temp=85 --samples $(COLUMN_SAMPLES) -j $(JOBS) --out build/yield/column_ss_85 > build/yield/column_ss_85.log 2>&1 || test $$? -eq 1
	$(YIELD_SIM) macro --corner ss --samples $(MACRO_SAMPLES) -j $(MACRO_JOBS) --out build/yield/macro_ss > build/yield/macro_ss.log 2>&1 || test $$? -eq 1
	$(SIGNOFF) sim benches/blocks/sense.toml sae_window --corner ss --samples $(COLUMN_SAMPLES) -j $(JOBS) --out build/yield/sae_window_ss > build/yield/sae_window_ss.log 2>&1 || test $$? -eq 1
	$(PYTHON) scripts/yield.py build/yield column_ss=$(COLUMN_SAMPLES) column_fs=$(COLUMN_SAMPLES) \
	    column_ss_85=$(COLUMN_SAMPLES) macro_ss=$(MACRO_SAMPLES) sae_window_ss=$(COLUMN_SAMPLES)
	$(YIELD_SIM) model --corner ss,fs -j 2 --out build/yield/model > build/yield/model.log 2>&1 || test $$? -eq 1
	$(YIELD_SIM) model --corner ss --at temp=85 --out build/yield/model_85 > build/yield/model_85.log 2>&1 || test $$? -eq 1
	$(PYTHON) scripts/model_check.py build/yield/yield.csv --seed 23 \
	    column_ss=build/yield/model/spec/model/ss/block_table.json \
	    column_fs=build/yield/model/spec/model/fs/block_table.json \
	    column_ss_85=build/yield/model_85/spec/model/ss_temp_85.0/block_table.json > build/yield/model_check.md
	cat build/yield/yield.md build/yield/model_check.md

clean:
	rm -rf build
