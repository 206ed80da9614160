SHELL := bash
PYTHON ?= python3
NGSPICE ?= ngspice

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_SPICE := $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice
LOGIC_OSDI := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi)
LOGIC_SCRATCH ?= /tmp/fatramp/logic

LOGIC_RTL := rtl/fatramp_clock_gate.sv rtl/fatramp_sequencer.sv rtl/fatramp_column.sv
LOGIC_MODULES := fatramp_column_count fatramp_column_hold fatramp_sequencer
LOGIC_SYNTH := $(foreach module,$(LOGIC_MODULES),build/synth/$(module).v build/synth/$(module).spice)

source_of_fatramp_column_count := rtl/fatramp_clock_gate.sv rtl/fatramp_column.sv
source_of_fatramp_column_hold := rtl/fatramp_clock_gate.sv rtl/fatramp_column.sv
source_of_fatramp_sequencer := rtl/fatramp_clock_gate.sv rtl/fatramp_sequencer.sv

# subcircuit port order, buses highest bit first, then VDD VSS
ports_of_fatramp_column_count := CLK RST_N CMP PEDESTAL LOAD UP DOWN CODE_N
ports_of_fatramp_column_hold := CLK RST_N EN LOAD LATCH CODE_N D VALID
ports_of_fatramp_sequencer := CLK RST_N START EN SAM AZ OFS DIS CLR PX_SEL PX_RST LOAD UP DOWN LATCH COLUMN_CLK

.SECONDARY: $(foreach module,$(LOGIC_MODULES),build/synth/$(module).json)
.PHONY: rtl synth logic cosim_smoke logic_spice_smoke flow

rtl: build/rtl/cosim_top.vvp

synth: $(LOGIC_SYNTH)

build/rtl/cosim_top.vvp: $(LOGIC_RTL) benches/cosim_top.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cosim_top -o $@ $^

# the clock gates (sg13g2_lgcp_1) and the column's output latches (sg13g2_dlhrq_1) are instantiated
# under SYNTHESIS, so abc must not use them
build/synth/%.json: $(LOGIC_RTL) mk/logic.mk
	mkdir -p $(@D)
	yosys -q -l build/synth/$*.log -p " \
	  read_liberty -lib $(LOGIC_LIBERTY); \
	  read_slang -D SYNTHESIS $(source_of_$*) --top $*; \
	  hierarchy -check -top $*; \
	  synth -top $* -flatten; \
	  dfflibmap -liberty $(LOGIC_LIBERTY) -dont_use sg13g2_dfrbp_2; \
	  abc -D 4000 -liberty $(LOGIC_LIBERTY) -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_lgcp_1; \
	  opt_clean; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  autoname; \
	  check -assert; \
	  tee -o build/synth/$*.stat stat -liberty $(LOGIC_LIBERTY); \
	  write_json $@"

build/synth/%.v: build/synth/%.json
	yosys -q -p "read_json $<; write_verilog -noattr $@"
	sed -i '1i // written by mk/logic.mk from $(notdir $<)' $@

build/synth/%.spice: build/synth/%.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $* $(LOGIC_CELL_SPICE) $@ $(ports_of_$*)

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# smoke decks run from a scratch folder with $ROOT and $PDK_ROOT written out, and with the
# supply that signoff's header would otherwise set
define logic_deck
	mkdir -p $(LOGIC_SCRATCH)
	printf "set num_threads=1\n$(foreach file,$(LOGIC_OSDI),osdi '$(file)'\n)" > $(LOGIC_SCRATCH)/.spiceinit
	sed -e 's|$$ROOT|$(LOGIC_ROOT)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' $(if $(2),-e '1a $(2)') \
	  $(1) > $(LOGIC_SCRATCH)/$(notdir $(1))
	cd $(LOGIC_SCRATCH) && $(NGSPICE) -b $(notdir $(1)) > $(basename $(notdir $(1))).log 2>&1
	grep -E '^[a-z_0-9]+ = ' $(LOGIC_SCRATCH)/$(basename $(notdir $(1))).log
	! grep -a -q -i 'error' $(LOGIC_SCRATCH)/$(basename $(notdir $(1))).log
	grep -q '^smoke_ok = 1' $(LOGIC_SCRATCH)/$(basename $(notdir $(1))).log
endef

cosim_smoke: build/rtl/cosim_top.vvp
	$(call logic_deck,tests/cases/cosim_smoke.sp,.param vdd=1.2)

logic_spice_smoke: $(LOGIC_SYNTH)
	$(call logic_deck,tests/cases/logic_spice_smoke.sp)
