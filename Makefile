export PDK_ROOT ?= /opt/pdk

PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
SIGNOFF := signoff
CORNER ?= tt

.PHONY: all venv generate layout tables bench block sim ber test clean

# corners for hand runs of block decks, as in the locked limits
PROCESS_tt := tt
VDD_tt := 1.80
TEMP_tt := 27
PROCESS_ss_cold := ss
VDD_ss_cold := 1.62
TEMP_ss_cold := -40
PROCESS_ff_hot := ff
VDD_ff_hot := 1.98
TEMP_ff_hot := 125
PROCESS_fs_hot := fs
VDD_fs_hot := 1.62
TEMP_fs_hot := 125
PROCESS_sf_hot := sf
VDD_sf_hot := 1.62
TEMP_sf_hot := 125

# crossings outside the sign-off corners, for hand runs only
PROCESS_ss_hot := ss
VDD_ss_hot := 1.62
TEMP_ss_hot := 125
PROCESS_ff_low := ff
VDD_ff_low := 1.62
TEMP_ff_low := 125

all: venv generate layout

# typed-out top level, its sensed copy and bench stimulus, checked against the committed copies by signoff
generate:
	/usr/bin/python3 cells/make_sram256.py build/gen/cells build/gen/benches
	/usr/bin/python3 benches/stimulus.py build/gen/stim

venv: $(PYTHON_VENV)/.done

$(PYTHON_VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# drawn farthest column, for signoff/column.toml
layout: venv
	$(PYTHON) layout/column.py --out build/gds/bocrin_column_far.gds

# gm/ID, leakage and delay tables
tables: venv
	$(PYTHON) -m bocrin.tables --out build/tables --plot doc/plots/gm_id.png

# one bench at one corner, e.g. make bench BENCH=access CORNER=ss_cold
bench: venv generate
	PATH=$(CURDIR)/$(PYTHON_VENV)/bin:$$PATH $(SIGNOFF) sim signoff/bocrin.toml $(BENCH) --corner $(CORNER)

# a block deck of benches/blocks at one corner, e.g. make block DECK=benches/blocks/column_rw.sp CORNER=tt
BLOCK_DIR = build/block/$(basename $(notdir $(DECK)))/$(CORNER)
block:
	@test -n "$(PROCESS_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	mkdir -p $(BLOCK_DIR)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BLOCK_DIR)/.spiceinit
	printf '* $(DECK) at $(CORNER)\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(PROCESS_$(CORNER))\n.temp $(TEMP_$(CORNER))\n.include $(CURDIR)/$(DECK)\n.param vdd=$(VDD_$(CORNER))\n.end\n' > $(BLOCK_DIR)/run.sp
	(cd $(BLOCK_DIR) && ngspice -b run.sp > run.log 2>&1); status=$$?; grep -Ei '^ *[a-z_0-9]+ *= *[-0-9.e+]+|error|fail' $(BLOCK_DIR)/run.log; exit $$status

sim: venv generate
	PATH=$(CURDIR)/$(PYTHON_VENV)/bin:$$PATH $(SIGNOFF) sim signoff/bocrin.toml rw_full --corner tt

# bit-error rate against bounce from the read model at every corner, with the drawn column's
# bench at tt and fs_hot, on five cores
ber: venv generate layout
	PATH=$(CURDIR)/$(PYTHON_VENV)/bin:$$PATH $(PYTHON) -m bocrin.ber --out build/ber --plot doc/plots/ber.png --jobs 5

# The macro takes seven cores, at about 2.8 GB a whole-macro ngspice run, and the drawn column,
# whose 120 runs of about 35 s finish well before the macro's, the eighth. The column's log is
# printed after the macro's.
test: venv generate layout
	$(PYTHON) -m pytest -q tests
	@test "$$(ls signoff/*.toml | grep -v limits.toml | sort | tr '\n' ' ')" = "signoff/bocrin.toml signoff/column.toml " \
	  || { echo "error: the test target runs signoff/bocrin.toml and signoff/column.toml only"; exit 1; }
	mkdir -p build
	PATH=$(CURDIR)/$(PYTHON_VENV)/bin:$$PATH $(SIGNOFF) run -j 1 signoff/column.toml > build/column.signoff.log 2>&1 & column=$$!; \
	PATH=$(CURDIR)/$(PYTHON_VENV)/bin:$$PATH $(SIGNOFF) run -j 7 signoff/bocrin.toml; macro=$$?; \
	wait $$column; status=$$?; \
	echo; echo "== signoff/column.toml"; cat build/column.signoff.log; \
	test $$macro -eq 0 -a $$status -eq 0

clean:
	rm -rf build
