# tomestore: views and checks.
#   make func        the main job: the whole-macro function bench at the typical corner
#   make test        the tests: the controller's RTL test, then `signoff run` of every row
#   make ctrl        the controller's standard-cell netlist (build/ctrl.v, build/ctrl.spice)
#   make stimulus    the benches' generated PWL and .ic includes (committed, from benches/stimulus.py)
#   make sim BENCH=read CORNER=ss_cold   one bench at one corner while designing
# signoff (on PATH) is the project's sign-off tool; only its last line SIGNOFF PASS is signed off.
SHELL      := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIG     := signoff/tomestore.toml
BENCH      ?= func
CORNER     ?= tt

.PHONY: all func test sim signoff stimulus clean
all: ctrl

# ---- controller (rtl/ctrl.sv -> build/ctrl.v -> build/ctrl.spice) -----------------------------
# yosys's abc hangs with a long TMPDIR or TERM unset: both are set here.
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PORTS := CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 PD \
              AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 WE_Q ACC PARK CKO RDY VDD VSS

.PHONY: ctrl test-ctrl-rtl
ctrl: build/ctrl.v build/ctrl.spice

build/ctrl.v: rtl/ctrl.sv scripts/synth_ctrl.ys
	@mkdir -p build
	TMPDIR=/tmp TERM=xterm LIB=$(CTRL_LIB) yosys -q -l build/ctrl.synth.log -c scripts/synth_ctrl.ys

build/ctrl.spice: build/ctrl.v scripts/verilog2spice.py
	python3 scripts/verilog2spice.py build/ctrl.v $(CTRL_SPICE) $@ --top ctrl --ports "$(CTRL_PORTS)"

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

# ---- benches' generated includes ---------------------------------------------------------------
stimulus:
	python3 benches/stimulus.py benches

# ---- the main job, one bench, the tests -----------------------------------------------------------
func: ctrl
	signoff sim $(CONFIG) func --corner tt

sim: ctrl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: ctrl
	signoff run $(CONFIG)

test: ctrl test-ctrl-rtl test-ctrl-gl
	signoff run $(CONFIG)

clean:
	rm -rf build
