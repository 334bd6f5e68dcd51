# REAL-NUMBER MODEL AND LOGIC BENCH
MODEL_SOURCES := model/analog_model.sv model/caurel_model.sv rtl/sar_control.sv
MODEL_VERILATOR := verilator --binary --timing --sched-zero-delay -j 2 --timescale 1ns/1ps

.PHONY: model logic model-test logic-run logic-test

model: build/model/caurel_model

# A failed build leaves no binary behind. The objects are removed after the build, because
# Verilator's precompiled headers take 150 MB and a planted fault copies the build folder.
build/model/caurel_model: model/model_tb.sv $(MODEL_SOURCES)
	mkdir -p build/model
	rm -rf $@ build/model/obj
	$(MODEL_VERILATOR) --top-module model_tb --Mdir build/model/obj -o caurel_model $^ \
	  > build/model/verilator.log 2>&1 || { tail -n 30 build/model/verilator.log; exit 1; }
	mv build/model/obj/caurel_model $@
	rm -rf build/model/obj

logic: build/logic/logic_tb build/logic/reset_tb.vvp

build/logic/logic_tb: benches/logic_tb.sv $(MODEL_SOURCES)
	mkdir -p build/logic
	rm -rf $@ build/logic/obj
	$(MODEL_VERILATOR) --top-module logic_tb --Mdir build/logic/obj -o logic_tb $^ \
	  > build/logic/verilator.log 2>&1 || { tail -n 30 build/logic/verilator.log; exit 1; }
	mv build/logic/obj/logic_tb $@
	rm -rf build/logic/obj

# The bench comes first, so that its timescale also holds for the control.
build/logic/reset_tb.vvp: benches/reset_tb.sv rtl/sar_control.sv
	mkdir -p build/logic
	rm -f $@
	iverilog -g2012 -o $@ $^ > build/logic/iverilog.log 2>&1 || { cat build/logic/iverilog.log; exit 1; }

model-test: build/model/caurel_model
	tclsh tests/cases/model/cases.tcl

logic-run: logic
	tclsh benches/logic.tcl build/logic

logic-test:
	tclsh tests/cases/logic/cases.tcl
