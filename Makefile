# Fusarow build and checks

CONFIG := signoff/fusarow.toml
BUILD := build
GENERATED := ip/array.sp benches/array_contents.inc benches/march.sp benches/access.sp benches/wake.sp benches/sleep.sp benches/power.sp \
  benches/snm.sp benches/wm.sp benches/array_rw.sp

.PHONY: all sim test unit logic signoff clean

all: $(BUILD)/rtl/sequencer.sp $(GENERATED) $(BUILD)/layout/array.gds

# sequencer netlist and its SPICE view
$(BUILD)/rtl/sequencer.sp: rtl/sequencer.sv scripts/build_sequencer.sh scripts/synth_sequencer.tcl scripts/spice_view.py
	scripts/build_sequencer.sh $(BUILD)/rtl

# drawn array and its plot
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

$(BUILD)/layout/array.gds: layout/array.py
	$(KLAYOUT_RUN) -rd output=$@ -r layout/array.py

doc/array_layout.png: layout/array.py
	$(KLAYOUT_RUN) -rd output=$(BUILD)/layout/array.gds -rd plot=$@ -r layout/array.py

# typed-out array and macro benches
ip/array.sp: scripts/gen_array.py
	python3 scripts/gen_array.py $@

benches/array_contents.inc benches/march.sp benches/access.sp benches/wake.sp benches/sleep.sp benches/power.sp &: scripts/gen_benches.py scripts/gen_array.py
	python3 scripts/gen_benches.py benches

benches/array_rw.sp: scripts/gen_array_rw.py
	python3 scripts/gen_array_rw.py $@

benches/snm.sp benches/wm.sp &: scripts/gen_margin_decks.py
	python3 scripts/gen_margin_decks.py --out benches

# march at typical, both speeds
sim: all
	signoff sim $(CONFIG) march --corner tt --at speed=0,1

unit: all
	python3 -m pytest -q tests

logic: all
	iverilog -g2012 -o $(BUILD)/rtl/smoke_rtl.vvp tests/sequencer_smoke_tb.sv rtl/sequencer.sv \
	  $(BUILD)/rtl/sg13g2_stdcell_functional.v $(BUILD)/rtl/sg13g2_udp.v
	vvp -n $(BUILD)/rtl/smoke_rtl.vvp
	iverilog -g2012 -o $(BUILD)/rtl/smoke_netlist.vvp tests/sequencer_smoke_tb.sv $(BUILD)/rtl/sequencer.v \
	  $(BUILD)/rtl/sg13g2_stdcell_functional.v $(BUILD)/rtl/sg13g2_udp.v
	vvp -n $(BUILD)/rtl/smoke_netlist.vvp

# both configurations at once, the array's on three cores; its log follows the macro's
signoff: all
	status=0; \
	( signoff run signoff/array.toml -j 3 > $(BUILD)/signoff-array.log 2>&1 ) & array=$$!; \
	signoff run signoff/fusarow.toml || status=1; \
	wait $$array || status=1; \
	cat $(BUILD)/signoff-array.log; \
	exit $$status

test: unit logic signoff

clean:
	rm -rf $(BUILD)
