PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
PYTHON ?= python3
export PDK_ROOT
export PDK := ihp-sg13g2

LOGIC := sar_logic bias_ctrl
sar_logic_SOURCES := rtl/sar_logic.sv $(wildcard rtl/clock_gate.sv)
bias_ctrl_SOURCES := rtl/bias_ctrl.sv

.PHONY: all logic test signoff adc check clean dac-step hold-droop comparator-timing replica-balance bias-ctrl-loop block-runs
.SECONDARY:

all: logic

logic: $(foreach top,$(LOGIC),build/logic/$(top).spice)

build/logic/%.json: rtl/*.sv
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/$*.yosys.log -p "read_liberty -lib $(LIBERTY); read_verilog -sv $($*_SOURCES); \
	  synth -flatten -top $*; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  stat -liberty $(LIBERTY); \
	  check -assert; \
	  write_json $@; \
	  write_verilog -noattr build/logic/$*.v"

build/logic/%.spice: build/logic/%.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $* --kit $(CELL_SPICE) -o $@

# whole converter at tt, printing its codes and figures
adc: logic
	signoff sim signoff/adc.toml dc_sweep --corner tt --samples 0

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run signoff/adc.toml

check: test
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/adc.toml

# block runs outside the sign-off, results recorded in doc/block_runs.md
CORNERS := tt ss_cold ff_hot

dac-step:
	for corner in $(CORNERS); do signoff sim bench/dac.toml dac_step --corner $$corner; done

hold-droop:
	signoff sim bench/dac.toml hold_droop --corner ff_hot

comparator-timing:
	signoff sim bench/comparator.toml comparator_timing --corner ss_cold

replica-balance:
	for corner in $(CORNERS); do signoff sim bench/bias.toml replica_balance --corner $$corner; done

bias-ctrl-loop: logic
	$(PYTHON) -m pytest -q tests/test_bias_ctrl.py

block-runs: dac-step hold-droop comparator-timing replica-balance bias-ctrl-loop

clean:
	rm -rf build
