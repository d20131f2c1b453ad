# ------------------------------------------------------------------------
# meas.mk  Waveform measurement tool and its tests
# ------------------------------------------------------------------------

MEAS_CXX      := g++
MEAS_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -MMD -MP
MEAS_OBJ      := $(BUILD)/obj/meas

MEAS_LIB  := $(addprefix $(MEAS_OBJ)/,waveform.o measure.o lock.o core.o dco.o loop_gain.o cli.o)
MEAS_MAIN := $(MEAS_OBJ)/main.o
MEAS_TEST := $(patsubst $(ROOT)/tests/meas/%.cpp,$(MEAS_OBJ)/tests/%.o,\
                 $(wildcard $(ROOT)/tests/meas/*.cpp))
MEAS_TEST += $(MEAS_OBJ)/tests/common/harness.o

# The tests read their hand-written inputs from tests/cases/meas and write
# generated ones to a scratch folder in build.
MEAS_CASES   := $(ROOT)/tests/cases/meas
MEAS_SCRATCH := $(BUILD)/meas_tests

.PHONY: meas test-meas
all: meas
test: test-meas

meas: $(BUILD)/bin/suitra_meas

test-meas: $(BUILD)/bin/meas_tests
	mkdir -p $(MEAS_SCRATCH)
	$(BUILD)/bin/meas_tests $(MEAS_CASES) $(MEAS_SCRATCH)

# Link
$(BUILD)/bin/suitra_meas: $(MEAS_MAIN) $(MEAS_LIB)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) -o $@ $^

$(BUILD)/bin/meas_tests: $(MEAS_TEST) $(MEAS_LIB)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) -o $@ $^

# Compile
$(MEAS_OBJ)/%.o: $(ROOT)/meas/%.cpp
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c -o $@ $<

$(MEAS_OBJ)/tests/%.o: $(ROOT)/tests/meas/%.cpp
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -I$(ROOT)/meas -c -o $@ $<

$(MEAS_OBJ)/tests/common/%.o: $(ROOT)/tests/common/%.cpp
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c -o $@ $<

-include $(wildcard $(MEAS_OBJ)/*.d $(MEAS_OBJ)/tests/*.d $(MEAS_OBJ)/tests/common/*.d)
