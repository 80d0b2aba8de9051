# Inscad build and test

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CELL_LIB  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS   = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))
SAR_PORTS = clk rst_n cmp track en_p1 en_p2 en_p3 en_p4 en_p5 en_p6 en_p7 \
            en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 \
            dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 done start

.PHONY: all logic model cells layout extract picture flow unit signoff test crossed plots clean

all: logic cells layout extract
	signoff sim signoff/inscad.toml convert --corner tt
	@grep -h '^conversion' build/signoff/inscad.sim.convert/spec/convert/tt/post.log

logic: build/sar/inscad_sar.vvp

cells: build/synth/inscad_sar_cells.sp

# Real-number model benches, each run with +params=FILE
MODEL_BENCHES = linearity sine codes
model: $(MODEL_BENCHES:%=build/model/%_tb.vvp)

build/model/%_tb.vvp: rtl/inscad_sar.sv model/inscad_model.sv model/%_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/sar/inscad_sar.vvp: rtl/inscad_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/synth/cells.lib: $(CELL_LIB)
	@mkdir -p $(@D)
	cp $< $@

build/synth/inscad_sar_cells.v: rtl/inscad_sar.sv synth/sar_cells.ys build/synth/cells.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log synth/sar_cells.ys

build/synth/inscad_sar_cells.sp: build/synth/inscad_sar_cells.v tools/cells_to_spice.py
	python3 tools/cells_to_spice.py $< $(CELL_SPICE) $@ --name inscad_sar_cells --ports "$(SAR_PORTS)"

layout: build/layout/dac.gds

build/layout/dac.gds: layout/dac.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/dac.log 2>&1 \
	  || { tail -5 build/layout/dac.log; exit 1; }
	@grep '^dac:' build/layout/dac.log
	@test -s $@

# Extract the drawn dac with Magic, then write its parallel fingers as devices with m for simulation
extract: build/extracted/dac_merged.spice

build/extracted/dac_merged.spice: build/layout/dac.gds tools/merge_fingers.py circuits/dac.sp circuits/ladder.sp circuits/steer.sp
	rm -f build/extracted/dac.spice
	signoff extract signoff/dac.toml dac -D dac_netlist=
	python3 tools/merge_fingers.py build/extracted/dac.spice $@

picture: build/layout/dac.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< doc/dac_layout.png

# The SAR logic through the OpenROAD flow on sky130hd, into build/flow
flow:
	bash flow/run.sh

build/logic/sar_tb.vvp: rtl/inscad_sar.sv tests/logic/sar_tb.sv tests/logic/wake_sequence.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I tests/logic -o $@ rtl/inscad_sar.sv tests/logic/sar_tb.sv

unit: build/logic/sar_tb.vvp
	python3 -m unittest discover -s tests -p 'test_*.py' -v
	vvp -n build/logic/sar_tb.vvp | tee build/logic/sar_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/logic/sar_tb.log

# Run every configuration at once, each into its own log, and fail if any of them failed
signoff: logic cells layout extract
	@status=0; jobs=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	  jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config:"; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

test: unit signoff

# Each block's shortest bench at the crossed corners, and the converter at the hot 1.7 V crossings, outside
# CI; the figures are kept in doc/crossed_corners.rst
CROSSED_BENCHES = dac_dnl th_loop th_hold comparator_threshold comparator_loop memory_loop clkgen_dev
CROSSED_CONVERT = ss_hot,ff_hot_low,fs_hot_low
crossed: logic cells layout extract
	@for bench in $(CROSSED_BENCHES); do \
	  echo "signoff sim corners/crossed.toml $$bench"; \
	  signoff sim corners/crossed.toml $$bench --out build/signoff/crossed.$$bench || exit 1; \
	done
	signoff sim corners/crossed.toml convert --corner $(CROSSED_CONVERT) --out build/signoff/crossed.convert

# Datasheet plots from a finished run, outside CI. PLOT_RUN names the run's folder, PLOT_SAMPLE the
# linearity sample and PLOT_CORNER the spectrum corner to draw. The transfer plot runs the model on the
# agreement bench's parameters at tt.
PLOT_PYTHON = build/plotenv/bin/python
PLOT_RUN ?= build/signoff/inscad
PLOT_NAME ?= $(PLOT_RUN)
PLOT_SAMPLE ?= tt_sample_1
PLOT_CORNER ?= slow
PLOT_VDD ?= 1.8

build/plotenv/installed:
	rm -rf build/plotenv
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install matplotlib numpy
	touch $@

plots: build/plotenv/installed build/model/linearity_tb.vvp
	@mkdir -p build/plots
	$(PLOT_PYTHON) tools/linearity.py $(PLOT_RUN)/spec/linearity/$(PLOT_SAMPLE)/transitions.txt \
	  --table build/plots/linearity.txt
	$(PLOT_PYTHON) tools/plot_linearity.py build/plots/linearity.txt doc/linearity.png \
	  --title "Model DNL and INL, $(PLOT_SAMPLE) of $(PLOT_NAME)"
	$(PLOT_PYTHON) tools/spectrum.py $(PLOT_RUN)/spec/spectrum/$(PLOT_CORNER)/sine_codes.txt --cycles 983 \
	  --table build/plots/spectrum.txt
	$(PLOT_PYTHON) tools/plot_spectrum.py build/plots/spectrum.txt doc/spectrum.png \
	  --title "Model output spectrum at $(PLOT_CORNER), 983 cycles in 4096 samples, $(PLOT_NAME)"
	cd build/plots && vvp -n ../model/linearity_tb.vvp \
	  +params=$(abspath $(PLOT_RUN))/spec/agreement/tt/params.txt +out=transitions_tt.txt > model_tt.log
	$(PLOT_PYTHON) tools/agreement.py $(PLOT_RUN)/spec/agreement/tt/transistors/codes.txt \
	  $(PLOT_RUN)/spec/agreement/tt/model_codes.txt --conversions 6 --vdd $(PLOT_VDD) --points build/plots/points.txt
	$(PLOT_PYTHON) tools/plot_transfer.py build/plots/transitions_tt.txt build/plots/points.txt doc/transfer.png \
	  --title "Transfer function at tt, model line and transistor points, $(PLOT_NAME)"

clean:
	rm -rf build
