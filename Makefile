PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_VA := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a
KIT_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
PARTITION := build/partition
export PDK_ROOT
export PDK := ihp-sg13g2

LOGIC := sar_logic bias_ctrl
sar_logic_SOURCES := rtl/sar_logic.sv
bias_ctrl_SOURCES := rtl/bias_ctrl.sv

.PHONY: all logic test signoff adc check clean partition-model standin layout layout-picture crossings-decks dac-step hold-droop comparator-timing replica-balance vmid-refresh replica-step level-up-ramp bias-ctrl-loop logic-power block-runs standin-fault dc-ff-hot-quiet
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

# whole converter at tt on the stand-in (the kit's model stops at the logic's edges), printing its
# codes and figures
adc: logic partition-model layout
	$(PYTHON) bench/standin.py --corner tt --bench dc_sweep --out build/adc; status=$$?; \
	  cat build/adc/dc_sweep/tt/figures.txt; exit $$status

test: logic
	$(PYTHON) -m pytest -q -rxX tests

signoff: logic
	signoff run signoff/adc.toml

# The stand-in's dc_sweep at tt and its bias_startup at tt on the first mismatch sample run beside
# the two sign-off runs, whose long kit-model runs leave cores idle; its report follows theirs, and
# any of the three failing fails the check. The other 17 bias_startup runs (about 800 to 1,500 s of
# CPU each) are left to make standin, because with them CI would pass its time limit.
STANDIN_CHECK := --corner tt --bench dc_sweep --bench bias_startup --sample 1
check: test partition-model layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build
	$(PYTHON) bench/standin.py $(STANDIN_CHECK) > build/standin.log 2>&1 & standin=$$!; \
	  signoff run signoff/adc.toml; adc=$$?; \
	  signoff run signoff/core.toml; core=$$?; \
	  wait $$standin; status=$$?; \
	  echo "stand-in at tt (bench/standin.py $(STANDIN_CHECK)):"; cat build/standin.log; \
	  echo "signoff/adc.toml exit $$adc, signoff/core.toml exit $$core, stand-in exit $$status"; \
	  test $$adc = 0 && test $$core = 0 && test $$status = 0

# block runs outside the sign-off, results recorded in doc/block_runs.md
CORNERS := tt ss_cold ff_hot

dac-step:
	for corner in $(CORNERS); do signoff sim bench/dac.toml dac_step --corner $$corner; done

hold-droop:
	signoff sim bench/dac.toml hold_droop --corner ff_hot

comparator-timing:
	for corner in $(CORNERS); do signoff sim bench/comparator.toml comparator_timing --corner $$corner; done

replica-balance:
	for corner in $(CORNERS); do signoff sim bench/bias.toml replica_balance --corner $$corner; done

vmid-refresh:
	for corner in $(CORNERS); do signoff sim bench/bias.toml vmid_refresh --corner $$corner; done

replica-step:
	for corner in $(CORNERS); do signoff sim bench/level_up.toml replica_step --corner $$corner; done

level-up-ramp:
	for corner in $(CORNERS); do signoff sim bench/level_up.toml level_up_ramp --corner $$corner; done

bias-ctrl-loop: logic
	$(PYTHON) -m pytest -q tests/test_bias_ctrl.py

# both logic blocks on the logic rail over one frame at tt, on the stand-in, since the kit's model
# stops at logic edges
logic-power: logic partition-model
	$(PYTHON) bench/logic_power.py --corner tt

# one run of the dc sweep at ff_hot on the stand-in, the centre of code 512, printing the logic rail's
# current in reset and each frame's quiet current; it fails when the frame misses a check
dc-ff-hot-quiet: logic partition-model layout
	$(PYTHON) bench/step_study.py dc_sweep --corner ff_hot --code 512 --out build/dc_ff_hot_quiet

block-runs: dac-step hold-droop comparator-timing replica-balance vmid-refresh replica-step level-up-ramp bias-ctrl-loop

# drawn core, its extraction and the coupling of its quiet nodes and mirrored pairs, and its picture for
# the documents
layout: build/layout/core.gds
	signoff extract signoff/core.toml core
	$(PYTHON) layout/coupling.py --max-difference 10 --floor 0.1 build/extracted/core.spice

# The kit's pycell library writes and removes a file of fixed name in the temporary folder, so two
# layout builds at once (the sign-off's fault copies) each take a folder of their own.
build/layout/core.gds: layout/core.py spice/comparator.spice spice/bias_gen.spice spice/core_inv.spice spice/core.spice
	mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) $(LAYOUT_PYTHON) layout/core.py

layout-picture:
	$(LAYOUT_PYTHON) layout/core.py --png

# crossings, run once outside CI (doc/crossings.md)
# The block decks hold VB by a rule written for the three sign-off corners, so the crossings run
# copies whose bulk is vb_share*vdd, a parameter of each crossing in bench/crossings.toml.
crossings-decks:
	mkdir -p build/crossings_work/decks
	for deck in comparator_timing comparator_noise level_up_ramp; do \
	  sed 's/^\.param vbulk=.*/.param vbulk={vb_share*vdd}/' bench/$$deck.sp > build/crossings_work/decks/$$deck.sp; done
	sed 's/^vbulk bulk_src 0 .*/vbulk bulk_src 0 {vb_share*vdd}/' bench/dac_step.sp > build/crossings_work/decks/dac_step.sp
	for deck in comparator_timing comparator_noise level_up_ramp dac_step; do \
	  cmp -s bench/$$deck.sp build/crossings_work/decks/$$deck.sp && { echo "no bulk line in $$deck"; exit 1; }; done; true

# rebuilt partition model
# The kit's PSP 103.6 source with the gate-channel current's source/drain partition held at its
# constant form (igc = 1, igcd_h = 0.5), because ngspice cannot converge on the closed form at
# logic edges. Static currents are unchanged. Only rows that the kit's model cannot run use it.
partition-model: $(PARTITION)/.spiceinit

$(PARTITION)/psp103.osdi: $(KIT_VA)/psp103/PSP103_module.include
	rm -rf $(PARTITION)/psp103
	mkdir -p $(PARTITION)
	cp -r $(KIT_VA)/psp103 $(PARTITION)/psp103
	chmod -R u+w $(PARTITION)/psp103
	sed -i 's/if ((xg_dc <= 0.0) || ((GC2_i == 0.0) \&\& (GC3_i == 0.0))) begin/if (1) begin \/\/ constant partition/' $(PARTITION)/psp103/PSP103_module.include
	test "$$(grep -c 'if (1) begin // constant partition' $(PARTITION)/psp103/PSP103_module.include)" = 1
	openvaf-r -D__NGSPICE__ --target_cpu generic -o $@ $(PARTITION)/psp103/psp103.va

$(PARTITION)/.spiceinit: $(PARTITION)/psp103.osdi
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  'osdi $(abspath $(PARTITION))/psp103.osdi' 'osdi $(KIT_OSDI)/psp103_nqs.osdi' \
	  'osdi $(KIT_OSDI)/r3_cmc.osdi' 'osdi $(KIT_OSDI)/mosvar.osdi' > $@

# rows whose benches carry kit logic cells, on the rebuilt partition model at the lock's corners and
# samples; CI runs the typical corner only, since the whole set takes about 15 CPU-hours
standin: logic partition-model layout
	$(PYTHON) bench/standin.py

# The stand-in's bias_startup at tt, first sample, on a copy carrying the deliberate bias comparator
# fault; the fault is caught when replica_centre misses there.
FAULT_COPY := build/fault_copy/bias_comparator_swapped
standin-fault: logic partition-model
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)/build
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cp -r $(PARTITION) build/logic $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 < $(CURDIR)/tests/faults/bias_comparator_swapped.patch
	# the GDS alone: bench/standin.py extracts it, and the layout target's pair check would refuse
	# the swapped wiring before the loop could show it
	$(MAKE) -C $(FAULT_COPY) build/layout/core.gds
	cd $(FAULT_COPY) && $(PYTHON) bench/standin.py --corner tt --bench bias_startup --samples 1 > $(CURDIR)/build/standin_fault.log 2>&1; \
	  echo "stand-in exit $$? on the copy with tests/faults/bias_comparator_swapped.patch"
	cat build/standin_fault.log
	grep -q "replica_centre at tt sample 1: .* MISSED" build/standin_fault.log

clean:
	rm -rf build
