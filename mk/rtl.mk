# ------------------------------------------------------------------------
# rtl.mk  Loop logic build, Icarus tests and reset test
# ------------------------------------------------------------------------

RTL_SOURCES := $(addprefix $(ROOT)/,$(shell cat $(ROOT)/rtl/files.f))
RTL_BUILD   := $(BUILD)/rtl
LOGIC_TESTS := $(sort $(wildcard $(ROOT)/tests/logic/*.sv))
LOGIC_BUILD := $(BUILD)/tests/logic
IVERILOG    := iverilog -g2012

.PHONY: rtl test-logic logic-reset logic-lint

RESET_IMAGE := $(LOGIC_BUILD)/reset_known.vvp

all: rtl $(RESET_IMAGE)
test: test-logic

# ------------------------------------------------------------------------
# Co-simulation image for d_cosim
# ------------------------------------------------------------------------

rtl: $(RTL_BUILD)/suitra_cosim.vvp

$(RTL_BUILD)/suitra_cosim.vvp: $(RTL_SOURCES) $(ROOT)/benches/cosim/suitra_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s suitra_cosim -o $@ $^

# ------------------------------------------------------------------------
# Self-checking tests
# ------------------------------------------------------------------------

# A test that does not compile, does not finish or prints no result
# counts as one failure.
test-logic:
	@mkdir -p $(LOGIC_BUILD)
	@passed=0; failed=0; \
	for source in $(LOGIC_TESTS); do \
	    name=$$(basename $$source .sv); \
	    log=$(LOGIC_BUILD)/$$name.log; \
	    if $(IVERILOG) -I $(ROOT)/tests/logic -s $$name -o $(LOGIC_BUILD)/$$name.vvp $(RTL_SOURCES) $$source > $$log 2>&1 \
	       && vvp -n $(LOGIC_BUILD)/$$name.vvp >> $$log 2>&1; then :; else \
	        echo "FAIL $$name: did not run to the end" >> $$log; \
	    fi; \
	    grep -E '^(PASS|FAIL)' $$log || echo "FAIL $$name: printed no result" | tee -a $$log; \
	    passed=$$((passed + $$(grep -c '^PASS' $$log))); \
	    failed=$$((failed + $$(grep -c '^FAIL' $$log))); \
	done; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

# ------------------------------------------------------------------------
# Sign-off reset test and lint
# ------------------------------------------------------------------------

# The image is part of the build, so the logic bench only runs it.
$(RESET_IMAGE): $(RTL_SOURCES) $(ROOT)/tests/logic/reset_known.sv $(wildcard $(ROOT)/tests/logic/*.svh)
	@mkdir -p $(@D)
	$(IVERILOG) -I $(ROOT)/tests/logic -s reset_known -o $@ $(RTL_SOURCES) $(ROOT)/tests/logic/reset_known.sv

# Prints only the count of outputs that were ever unknown after reset.
logic-reset: $(RESET_IMAGE)
	@vvp -n $(RESET_IMAGE) > $(LOGIC_BUILD)/reset_known.log 2>&1 \
	    || { cat $(LOGIC_BUILD)/reset_known.log >&2; exit 1; }
	@grep -E '^unknown_outputs = [0-9]+$$' $(LOGIC_BUILD)/reset_known.log \
	    || { cat $(LOGIC_BUILD)/reset_known.log >&2; exit 1; }

logic-lint:
	verilator --lint-only -Wall --top-module suitra_logic $(RTL_SOURCES)
