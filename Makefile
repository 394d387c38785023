# ==================================================================================================
# Makefile: tomestore views, tests and sign-off
# ==================================================================================================
# Only the last line SIGNOFF PASS of `signoff run` (on PATH) is signed off.
SHELL      := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIG     := signoff/tomestore.toml
BENCH      ?= func
CORNER     ?= tt

# the drawn blocks, built by layout/*.py (make layout); every bench takes their extraction
SLICE_GDS  := build/layout/colslice.gds
CELL_GDS   := build/layout/bitcell.gds
ARRAY_GDS  := build/layout/array.gds
ROWDEC_GDS := build/layout/rowdec.gds
LAYOUTS    := $(SLICE_GDS) $(CELL_GDS) $(ARRAY_GDS) $(ROWDEC_GDS)
# the bank of the drawn blocks, judged in its own configuration (signoff/bank.toml)
BANK_GDS   := build/layout/bank.gds

.PHONY: all func test sim signoff stimulus clean
all: ctrl

# ---- controller: rtl/ctrl.sv synthesised (build/ctrl.v) and routed (build/ctrl.spice) ----------
# The macro's benches take the routed netlist, with its clock tree and the router's wire
# capacitance (SPEF), from flow/run.sh in build/flow; the gate-level test takes the synthesised
# one. yosys's abc hangs with a long TMPDIR or TERM unset: both are set here.
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PORTS := CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD \
              AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 WE_Q ACC PARK CKO RDY VDD VSS
ROUTED     := build/flow/results/ihp-sg13g2/ctrl/base

.PHONY: ctrl flow test-ctrl-rtl
ctrl: build/ctrl.v build/ctrl.spice
flow: build/ctrl.spice

build/ctrl.v: rtl/ctrl.sv scripts/synth_ctrl.ys
	@mkdir -p build
	TMPDIR=/tmp TERM=xterm LIB=$(CTRL_LIB) yosys -q -l build/ctrl.synth.log -c scripts/synth_ctrl.ys

build/ctrl.spice: rtl/ctrl.sv $(wildcard flow/*) scripts/verilog2spice.py
	rm -rf build/flow
	flow/run.sh build/flow
	python3 scripts/verilog2spice.py $(ROUTED)/6_final.v $(CTRL_SPICE) $@ --top ctrl \
	    --ports "$(CTRL_PORTS)" --spef $(ROUTED)/6_final.spef

# quick RTL test of the controller (Icarus); prints "N passed, N failed", non-zero on a failure
test-ctrl-rtl:
	@mkdir -p build
	iverilog -g2012 -Wall -o build/tb_ctrl.vvp rtl/ctrl.sv tests/ctrl/tb_ctrl.sv
	vvp -n build/tb_ctrl.vvp

# the same testbench on the gate netlist build/ctrl.v (kit cell models, zero delay)
CTRL_CELLV := $(STDCELL)/verilog
build/sg13g2_stdcell_icarus.v: $(CTRL_CELLV)/sg13g2_stdcell.v scripts/cells4icarus.py
	@mkdir -p build
	python3 scripts/cells4icarus.py $< $@

.PHONY: test-ctrl-gl
test-ctrl-gl: build/ctrl.v build/sg13g2_stdcell_icarus.v
	iverilog -g2012 -DGL -o build/tb_ctrl_gl.vvp $(CTRL_CELLV)/sg13g2_udp.v \
	    build/sg13g2_stdcell_icarus.v build/ctrl.v tests/ctrl/ctrl_gl.sv tests/ctrl/tb_ctrl.sv
	vvp -n build/tb_ctrl_gl.vvp

# the controller's self-checking bench around the timed model (model/), in Icarus and in Verilator,
# as bench ctrl_sim runs it; non-zero on a failure (logs in build/ctrl_sim/)
.PHONY: test-ctrl-model
test-ctrl-model:
	@figures=$$(bash benches/ctrl_sim.sh) && echo "$$figures" && ! echo "$$figures" | grep -qv ' = 0$$'

# ---- timed model -----------------------------------------------------------------------------------
# its block decks at one corner, its parameters, its read in Icarus against the transistor read
.PHONY: model-sim
model-sim: ctrl $(LAYOUTS)
	signoff sim $(CONFIG) model --corner $(CORNER)

# ---- drawn column slice ---------------------------------------------------------------------------
# The kit's PCells need its KLayout Python path; the script adds it from PDK_ROOT. PYTHON_EXE is
# exported for signoff's bench rules, which runs layout/rules.py with it.
export PYTHON_EXE ?= python3

.PHONY: layout
layout: $(LAYOUTS) $(BANK_GDS) doc/colslice_layout.png doc/bitcell_layout.png doc/rowdec_layout.png \
        doc/bank_layout.png

$(SLICE_GDS): layout/colslice.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/colslice.py $@

doc/colslice_layout.png: $(SLICE_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# ---- drawn bit cell and array --------------------------------------------------------------------
$(CELL_GDS): layout/bitcell.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/bitcell.py $@

# The script is not named array.py: in layout/ that name would hide the standard library's array
# module from the kit's PCell library.
$(ARRAY_GDS): $(CELL_GDS) layout/cell_array.py
	$(PYTHON_EXE) layout/cell_array.py $(CELL_GDS) $@

doc/bitcell_layout.png: $(CELL_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 700 600

# ---- drawn row decoder, at the bit cell's row pitch -------------------------------------------------
$(ROWDEC_GDS): layout/rowdec.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/rowdec.py $@

doc/rowdec_layout.png: $(ROWDEC_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# ---- bank: array, row decoder and four slices by abutment -----------------------------------------
$(BANK_GDS): $(ARRAY_GDS) $(ROWDEC_GDS) $(SLICE_GDS) layout/bank.py
	$(PYTHON_EXE) layout/bank.py build/layout $@

doc/bank_layout.png: $(BANK_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 700 1080

# two of the kit's rules measured on the slice; the tests draw their layouts into tests/cases/
.PHONY: rules test-rules
rules: $(SLICE_GDS) $(ROWDEC_GDS) $(BANK_GDS)
	$(PYTHON_EXE) layout/rules.py $(SLICE_GDS)
	$(PYTHON_EXE) layout/rules.py $(ROWDEC_GDS) --top rowdec
	$(PYTHON_EXE) layout/rules.py $(BANK_GDS) --top bank

test-rules:
	$(PYTHON_EXE) tests/test_rules.py

# four slices abutted at the core's pitch, a test layout for DRC at the slice boundaries
ROW_GDS    := build/layout/colrow.gds

.PHONY: colrow
colrow: $(ROW_GDS)

$(ROW_GDS): $(SLICE_GDS) layout/colrow.py
	$(PYTHON_EXE) layout/colrow.py $(SLICE_GDS) $@

# ---- benches' generated includes ---------------------------------------------------------------
stimulus:
	python3 benches/stimulus.py benches

# ---- the main job, one bench, the tests -----------------------------------------------------------
func: ctrl $(LAYOUTS)
	signoff sim $(CONFIG) func --corner tt

sim: ctrl $(LAYOUTS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: ctrl $(LAYOUTS)
	signoff run $(CONFIG)

# The configurations run side by side, and each prints its report once all have ended, even when
# one of them fails. The replica bank's function run would wait behind every row of the main bank in
# one configuration; in its own, on two cores beside the main bank's eight, it starts at once. CI
# runs the replica bank's base rows (signoff/tomestore_rb_ci.toml); its read and sense rows at the
# 20 points run with the rest by `make replica` (design review Q3). The slice's, the bit cell's, the
# array's, the row decoder's and the drawn bank's configurations are short and take one core each.
RB_CONFIG := signoff/tomestore_rb.toml
RB_CI     := signoff/tomestore_rb_ci.toml
CONFIGS   := signoff/colslice.toml signoff/bitcell.toml signoff/array.toml signoff/rowdec.toml \
             signoff/bank.toml $(CONFIG) $(RB_CI)
JOBS_colslice     := 1
JOBS_tomestore    := 8
JOBS_tomestore_rb := 2
test: ctrl $(LAYOUTS) $(BANK_GDS) test-ctrl-rtl test-ctrl-gl test-rules test-netlist test-datasheet
	@mkdir -p build/logs; pids=""; \
	for c in $(CONFIGS); do name=$$(basename $$c .toml); \
	  case $$name in colslice|bitcell|array|rowdec|bank) jobs=$(JOBS_colslice);; tomestore) jobs=$(JOBS_tomestore);; *) jobs=$(JOBS_tomestore_rb);; esac; \
	  signoff run -j $$jobs $$c > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for c in $(CONFIGS); do cat build/logs/signoff_$$(basename $$c .toml).log; done; exit $$status

# ---- the design review's long gates, outside CI (recorded in notes/gates.txt) --------------------
# Each is a whole-macro run of 37 to 45 cycles at tt; they run side by side, one core each.
GATES := address_lo address_hi halfsel_lo halfsel_hi

.PHONY: gates
gates: ctrl $(LAYOUTS)
	@mkdir -p build/gates
	@for g in $(GATES); do signoff sim $(CONFIG) $$g --corner tt > build/gates/$$g.log 2>&1 & done; wait
	@{ echo "# Generated by make gates (Makefile); the design review's address and half-select gates, tt."; \
	   echo "# run: $$(date -u +%F) on commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
	   for g in $(GATES); do \
	     printf '%-12s %s\n' $$g "$$(grep -o 'bits_right=[^,]*, bits_wrong=[^,]*' build/gates/$$g.log | head -n 1)"; \
	   done; } > notes/gates.txt
	@cat notes/gates.txt
	@for g in $(GATES); do grep -q 'bits_wrong=0\b' build/gates/$$g.log || { echo "gates: $$g failed"; exit 1; }; done

# ---- the average current block by block (design review R10), outside CI ------------------------
# bench avg_split at tt: the controller and each block of the core on a supply of its own
.PHONY: avg-split
avg-split: ctrl $(LAYOUTS)
	@mkdir -p build
	signoff sim $(CONFIG) avg_split --corner tt --out build/avg_split > build/avg_split.log
	@grep -E '^i_[a-z0-9_]+_ua = ' build/avg_split/spec/avg_split/tt/run.log | \
	    awk '{ printf "%-14s %8.2f uA\n", $$1, $$3 }'

# ---- the replica bank's whole configuration, outside CI (notes/replica.txt) ----------------------
# Every row of the replica bank, the read and sense rows at the 20 points with them, on 8 cores;
# CI runs its base rows alone, since the whole set took CI past 7,200 s (runs C16 and C17).
.PHONY: replica
replica: ctrl $(LAYOUTS)
	@mkdir -p build/logs
	-signoff run -j 8 $(RB_CONFIG) > build/logs/signoff_tomestore_rb.log 2>&1
	@{ echo "# Generated by make replica (Makefile); signoff run of signoff/tomestore_rb.toml."; \
	   echo "# run: $$(date -u +%F) on commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
	   cat build/signoff/tomestore_rb/spec/table.md; echo; tail -n 1 build/logs/signoff_tomestore_rb.log; } > notes/replica.txt
	@cat notes/replica.txt
	@tail -n 1 build/logs/signoff_tomestore_rb.log | grep -q '^SIGNOFF PASS' || { echo "replica: not signed off"; exit 1; }

# ---- the replica bank's function runs at the other corners, outside CI (notes/func_rb.txt) ------
# CI runs func_rb at tt alone (design review P3); these four run side by side, one core each.
RB_CORNERS := ss_cold ff_hot sf_cold fs_hot

.PHONY: func-rb-corners
func-rb-corners: ctrl $(LAYOUTS)
	@mkdir -p build/func_rb
	@for c in $(RB_CORNERS); do signoff sim $(RB_CONFIG) func_rb --corner $$c -j 1 --out build/func_rb/$$c \
	    > build/func_rb/$$c.log 2>&1 & done; wait
	@{ echo "# Generated by make func-rb-corners (Makefile); the replica bank's function runs."; \
	   echo "# run: $$(date -u +%F) on commit $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
	   for c in $(RB_CORNERS); do \
	     printf '%-8s %s\n' $$c "$$(grep -o 'bits_right=[^,]*, bits_wrong=[^,]*\|t_wake_ns=[^,]*' build/func_rb/$$c.log | head -n 2 | paste -sd ' ')"; \
	   done; } > notes/func_rb.txt
	@cat notes/func_rb.txt
	@for c in $(RB_CORNERS); do grep -q 'bits_right=192\b' build/func_rb/$$c.log || { echo "func-rb-corners: $$c failed"; exit 1; }; done

# ---- crossings of the ranges, outside CI (recorded in notes/crossings.md) -----------------------
# fast and hot at low supply, slow and cold at high supply; the 20-point rows (read, write, sense)
# and snm at 1.08 V already hold the other crossings
.PHONY: crossings
crossings: ctrl $(LAYOUTS)
	@mkdir -p build/crossings
	signoff sim $(CONFIG) decode --corner ff_hot --at vdd=1.08 --out build/crossings/decode_ff_low | tee build/crossings/decode_ff_low.log
	signoff sim $(CONFIG) decode --corner ss_cold --at vdd=1.32 --out build/crossings/decode_ss_high | tee build/crossings/decode_ss_high.log
	signoff sim signoff/colslice.toml slice_sense --corner ff_hot --at vdd=1.08 --out build/crossings/slice_ff_low | tee build/crossings/slice_ff_low.log
	signoff sim signoff/colslice.toml slice_sense --corner ss_cold --at vdd=1.32 --out build/crossings/slice_ss_high | tee build/crossings/slice_ss_high.log

# ---- datasheet ----------------------------------------------------------------------------------
# The diagrams come from their own short decks (benches/wave_*.sp), which no row uses, so `signoff
# run` leaves them out. The datasheet takes every figure from the reports in build/signoff/ of the
# run named by RUN and the block split from SPLIT (NAME=FOLDER of `make avg-split`). DATASHEET_FLAGS
# may add --ctrl-area, --layout-run or --partial.
RUN   ?=
WAVES ?=
SPLIT ?=
DATASHEET_FLAGS ?=

.PHONY: waveforms datasheet test-datasheet test-netlist
waveforms: ctrl $(LAYOUTS)
	python3 doc/waveforms.py

datasheet: ctrl
	python3 doc/datasheet.py --run "$(RUN)" --waves "$(WAVES)" --split "$(SPLIT)" $(DATASHEET_FLAGS)

# the routed controller's wire capacitance (scripts/verilog2spice.py --spef) on tests/cases/netlist/
test-netlist:
	python3 tests/test_netlist.py

test-datasheet:
	python3 tests/test_datasheet.py

clean:
	rm -rf build
