# Fusarow build and checks

CONFIG := signoff/fusarow.toml
BUILD := build
GENERATED := ip/array.sp benches/array_contents.inc benches/array_rw_contents.inc benches/snm.sp benches/snm_cells.inc benches/wm.sp benches/wm_cells.inc $(MODEL_INCLUDES)
MODEL_INCLUDES := benches/model_top.inc benches/model_top_path.inc benches/model_array_path.inc benches/model_drivers.inc

.PHONY: all sim march period records plots wake-waveform flow test unit logic signoff clean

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

doc/bitcell_tile.png: layout/array.py
	$(KLAYOUT_RUN) -rd output=$(BUILD)/layout/array.gds -rd tile=$@ -r layout/array.py

# typed-out array, its contents at the start of the macro and array benches, and the model's decks
ip/array.sp benches/array_contents.inc benches/array_rw_contents.inc &: scripts/gen_array.py
	python3 scripts/gen_array.py ip/array.sp benches/array_contents.inc benches/array_rw_contents.inc

$(MODEL_INCLUDES) &: scripts/gen_model_decks.py scripts/gen_array.py ip/fusarow.sp
	python3 scripts/gen_model_decks.py benches

benches/snm.sp benches/snm_cells.inc benches/wm.sp benches/wm_cells.inc &: scripts/gen_margin_decks.py
	python3 scripts/gen_margin_decks.py --out benches

# access bench at typical, without mismatch: writes and reads at both speeds
sim: all
	signoff sim $(CONFIG) access --corner tt --samples 0 --out $(BUILD)/sim/access

# march at typical, both speeds
march: all
	signoff sim $(CONFIG) march --corner tt --at speed=0,1 --out $(BUILD)/sim/march

# least CLK period at each corner, walked in 0.5 ns steps of the access bench
period: all
	python3 scripts/period_sweep.py --out $(BUILD)/period

# model records: sleep current against temperature at ff, wake-up against the VDDP left at ss,
# and access time against supply at tt
RECORDS := $(BUILD)/model/records
records: all
	mkdir -p $(RECORDS)
	status=0; pids=; \
	for corner in ff ss; do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(RECORDS)/$$corner > $(RECORDS)/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for vdd in 1.08 1.2 1.32; do \
	  signoff sim $(CONFIG) model --corner tt --at vdd=$$vdd --at vdda=$$vdd --out $(RECORDS)/tt_$$vdd \
	    > $(RECORDS)/tt_$$vdd.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status
	python3 scripts/model_records.py $(RECORDS)

unit: all
	python3 -m pytest -q tests

logic: all
	iverilog -g2012 -o $(BUILD)/rtl/smoke_rtl.vvp tests/sequencer_smoke_tb.sv rtl/sequencer.sv \
	  $(BUILD)/rtl/sg13g2_stdcell_functional.v $(BUILD)/rtl/sg13g2_udp.v
	vvp -n $(BUILD)/rtl/smoke_rtl.vvp
	iverilog -g2012 -o $(BUILD)/rtl/smoke_netlist.vvp tests/sequencer_smoke_tb.sv $(BUILD)/rtl/sequencer.v \
	  $(BUILD)/rtl/sg13g2_stdcell_functional.v $(BUILD)/rtl/sg13g2_udp.v
	vvp -n $(BUILD)/rtl/smoke_netlist.vvp

# both configurations at once, the array's on two cores and the macro's on all but one; its log
# follows the macro's
CORES := $(shell nproc)
ARRAY_CORES := $(if $(filter 1 2 3,$(CORES)),1,2)
MACRO_CORES := $(shell echo $$(( $(CORES) > 1 ? $(CORES) - 1 : 1 )))

signoff: all
	status=0; \
	( signoff run signoff/array.toml -j $(ARRAY_CORES) > $(BUILD)/signoff-array.log 2>&1 ) & array=$$!; \
	signoff run signoff/fusarow.toml -j $(MACRO_CORES) || status=1; \
	wait $$array || status=1; \
	cat $(BUILD)/signoff-array.log; \
	exit $$status

test: unit logic signoff

# sequencer through the kit's stock OpenROAD flow, in build/flow
flow:
	flow/seq_flow.sh

# datasheet plots, from the last signoff run and the model's records
DATASHEET := $(BUILD)/datasheet
WAKE_WAVEFORM := $(DATASHEET)/wake-run/spec/wake_waveform/tt/wake_waveform.txt

$(DATASHEET)/wake.sp $(DATASHEET)/wake.toml &: benches/wake.sp scripts/plot_datasheet.py
	python3 scripts/plot_datasheet.py --write-wake-bench $(DATASHEET)

# one wake from a collapsed VDDP at tt, on the extracted array
$(WAKE_WAVEFORM): $(DATASHEET)/wake.sp $(DATASHEET)/wake.toml $(wildcard ip/*.sp) ip/array.sp $(wildcard benches/*.inc benches/*.ctl) \
  $(BUILD)/rtl/sequencer.sp $(BUILD)/layout/array.gds
	signoff sim $(DATASHEET)/wake.toml wake_waveform --corner tt -j 1 --out $(DATASHEET)/wake-run

wake-waveform: $(WAKE_WAVEFORM)

plots: $(WAKE_WAVEFORM)
	python3 scripts/plot_datasheet.py $(BUILD)/signoff/fusarow $(BUILD)/model/records --wake $(DATASHEET)/wake-run

clean:
	rm -rf $(BUILD)
