IVERILOG ?= iverilog
VVP ?= vvp

TRIM_RTL := rtl/autreg_trim.sv
TRIM_COSIM_RTL := $(TRIM_RTL) rtl/autreg_trim_cosim.sv
TRIM_TESTBENCH := tests/rtl/autreg_trim_tb.sv

# ngspice's Icarus link takes the single top module's ports as the d_cosim
# pins, so the wrapper is named as the top explicitly.
build/cosim/autreg_trim.vvp: $(TRIM_COSIM_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s autreg_trim_cosim -o $@ $(TRIM_COSIM_RTL)

build/rtl/autreg_trim_tb.vvp: $(TRIM_COSIM_RTL) $(TRIM_TESTBENCH)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s autreg_trim_tb -o $@ $(TRIM_COSIM_RTL) $(TRIM_TESTBENCH)

# vvp -N exits with 1 on $stop, which the testbench calls on any failure.
# The last line is checked too, so a crash or a missing summary also fails.
.PHONY: rtl-test
rtl-test: build/rtl/autreg_trim_tb.vvp build/cosim/autreg_trim.vvp
	$(VVP) -N build/rtl/autreg_trim_tb.vvp > build/rtl/autreg_trim_tb.log 2>&1; \
	status=$$?; cat build/rtl/autreg_trim_tb.log; \
	test $$status -eq 0 && tail -n 1 build/rtl/autreg_trim_tb.log | grep -Eq '^logic: [0-9]+ passed, 0 failed$$'

# the logic bench around the real-number model and its reset test, as signoff runs them
.PHONY: logic
logic:
	$(PYTHON_BASE) benches/logic.py build/logic

# the real-number model's own known answers
MODEL_RTL := model/autreg_model.sv
MODEL_TESTBENCH := tests/model/autreg_model_tb.sv

build/model_test/autreg_model_tb.vvp: $(MODEL_RTL) $(MODEL_TESTBENCH)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s autreg_model_tb -o $@ $(MODEL_RTL) $(MODEL_TESTBENCH)

.PHONY: model-test
model-test: build/model_test/autreg_model_tb.vvp
	$(VVP) -N $< > build/model_test/autreg_model_tb.log 2>&1; \
	status=$$?; cat build/model_test/autreg_model_tb.log; \
	test $$status -eq 0 && grep -Eq '^model: [0-9]+ passed, 0 failed$$' build/model_test/autreg_model_tb.log
