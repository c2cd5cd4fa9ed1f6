PYTHON   ?= python3
BENCH    ?= top
CORNER   ?= tt
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
RTL      := rtl/caldac_seq.sv rtl/caldac_thermo.sv
CELLS_V  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
TYP_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export TMPDIR ?= /tmp

.PHONY: all build rtl logic-power logic-spice shell nodesets test sim signoff reltol-check crossed clean

all: build
	signoff sim signoff/caldac.toml top --corner tt

build: rtl logic-power logic-spice shell

# SEQUENCER FOR CO-SIMULATION
rtl: build/rtl/caldac_seq.vvp

build/rtl/caldac_seq.vvp: rtl/caldac_seq_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s caldac_seq_cosim -o $@ $^

# LOGIC POWER
logic-power: build/logic/power.txt

build/logic/typ.lib: $(TYP_LIB)
	mkdir -p $(@D)
	cp $< $@

build/logic/caldac_seq.v: flow/synth.ys $(RTL) build/logic/typ.lib
	yosys -q -l build/logic/synth.log flow/synth.ys

build/logic/activity.vcd: tb/activity_tb.sv build/logic/caldac_seq.v
	iverilog -g2012 -o build/logic/activity.vvp $^ $(CELLS_V)/sg13g2_udp.v $(CELLS_V)/sg13g2_stdcell.v 2> build/logic/activity.log || (cat build/logic/activity.log; false)
	vvp -n build/logic/activity.vvp >> build/logic/activity.log

build/logic/power.txt: flow/power.tcl build/logic/caldac_seq.v build/logic/activity.vcd
	sta -no_init -exit flow/power.tcl > build/logic/power.log 2>&1 || (cat build/logic/power.log; false)

# SEQUENCER FROM THE KIT'S CELL NETLISTS
logic-spice: build/logic/caldac_seq.spice

build/logic/caldac_seq.spice: flow/logic_spice.py build/logic/caldac_seq.v
	$(PYTHON) flow/logic_spice.py build/logic/caldac_seq.v $@

# BENCH SHELL
shell: benches/seq_shell.spice

benches/seq_shell.spice: benches/gen_seq_shell.py
	$(PYTHON) $<

# PM_CAL NODESETS
# Rewrites the nodeset section of benches/pm_cal.sp from the block netlists after a block changes.
nodesets:
	$(PYTHON) benches/gen_pm_cal_nodesets.py

# CHECKS
# The enable test also runs on the synthesised netlist.
test: build/logic/caldac_seq.v
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim signoff/caldac.toml $(BENCH) --corner $(CORNER)

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# TOLERANCE RECORD
# The top and spread figures again with reltol halved, for the record in doc/notes.
reltol-check: build
	mkdir -p build/reltol
	sed 's/reltol=1e-4/reltol=5e-5/' benches/top.sp > build/reltol/top.sp
	sed 's/reltol=1e-4/reltol=5e-5/' benches/spread.sp > build/reltol/spread.sp
	signoff sim benches/reltol.toml top --corner tt
	signoff sim benches/reltol.toml spread --corner ff_hot

# CROSSED CORNERS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI;
# CROSSED_BENCHES=top runs the whole converter there instead.
CROSSED := ss_cold_high ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSED_BENCHES := startup droop pm_iv pm_cal
crossed: build
	status=0; for corner in $(CROSSED); do \
	  signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $$corner --out build/crossed/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build
