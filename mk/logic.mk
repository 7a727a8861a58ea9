# ---------------------------------------------------------------------------
# logic.mk  build and test rules of the calibration logic
# ---------------------------------------------------------------------------

LOGIC_RTL    := rtl/kf_cal.sv
LOGIC_WRAP   := rtl/kf_cal_cosim.sv
LOGIC_TB     := tb/kf_cal_tb.sv
LOGIC_SO     := build/kf_cal_cosim.so
LOGIC_COSIM  := build/kf_cal_cosim
LOGIC_VVP    := build/kf_cal_tb.vvp
LOGIC_LOG    := build/kf_cal_tb.log

.PHONY: logic-build logic-test logic-lint logic-bench logic-flow

# ---------------------------------------------------------------------------
# d_cosim library
# ---------------------------------------------------------------------------

logic-build: $(LOGIC_SO)

# vlnggen names its library after the first .v file among its arguments,
# so the wrapper is linked in under a .v name.
$(LOGIC_SO): $(LOGIC_RTL) $(LOGIC_WRAP)
	rm -rf $(LOGIC_COSIM)
	mkdir -p $(LOGIC_COSIM)
	ln -s $(CURDIR)/$(LOGIC_WRAP) $(LOGIC_COSIM)/kf_cal_cosim.v
	cd $(LOGIC_COSIM) && ngspice vlnggen -- --top-module kf_cal_cosim \
	  --build-jobs 1 $(CURDIR)/$(LOGIC_RTL) kf_cal_cosim.v
	cp $(LOGIC_COSIM)/kf_cal_cosim.so $@

# ---------------------------------------------------------------------------
# Plain test and lint
# ---------------------------------------------------------------------------

# The testbench goes first, so that kf_cal takes its timescale. vvp -N
# turns the $stop of a failing run into exit status 1.
$(LOGIC_VVP): $(LOGIC_RTL) $(LOGIC_TB)
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s kf_cal_tb $(LOGIC_TB) $(LOGIC_RTL)

logic-test: $(LOGIC_VVP)
	vvp -N $(LOGIC_VVP) > $(LOGIC_LOG); status=$$?; cat $(LOGIC_LOG); \
	  test $$status -eq 0 && tail -n 1 $(LOGIC_LOG) | grep -Eq '^[0-9]+ passed, 0 failed$$'

logic-lint:
	verilator --lint-only -Wall --top-module kf_cal_cosim $(LOGIC_RTL) $(LOGIC_WRAP)

# ---------------------------------------------------------------------------
# Logic bench and flow, as signoff runs them
# ---------------------------------------------------------------------------

logic-bench:
	$(SIGNOFF) sim signoff/kologfilter.toml logic --corner tt

# The flow writes build/flow and takes about two minutes on two cores.
logic-flow:
	$(SIGNOFF) sim signoff/kologfilter.toml flow --corner tt
