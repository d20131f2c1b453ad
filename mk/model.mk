# ------------------------------------------------------------------------
# model.mk  Loop model around the Verilated logic, and its tests
# ------------------------------------------------------------------------

MODEL_CXX      := g++
MODEL_BUILD    := $(BUILD)/model
MODEL_OBJ      := $(MODEL_BUILD)/obj
MODEL_VERILATED := $(MODEL_BUILD)/verilated
VERILATOR      := verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

# The logic's file list, or every source with the package first where the
# list does not exist
MODEL_RTL_ALL := $(ROOT)/rtl/suitra_pkg.sv \
                 $(filter-out $(ROOT)/rtl/suitra_pkg.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv)))
MODEL_RTL := $(if $(wildcard $(ROOT)/rtl/files.f),\
    $(foreach file,$(shell sed -e 's/#.*//' $(ROOT)/rtl/files.f),\
        $(firstword $(wildcard $(ROOT)/$(file) $(ROOT)/rtl/$(file)))),\
    $(MODEL_RTL_ALL))

MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP \
                  -I$(ROOT)/model -I$(MODEL_VERILATED) \
                  -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_LIBS     := $(MODEL_VERILATED)/libVsuitra_logic.a $(MODEL_VERILATED)/libverilated.a -pthread

MODEL_LIB  := $(patsubst $(ROOT)/model/%.cpp,$(MODEL_OBJ)/%.o,\
                  $(filter-out $(ROOT)/model/main.cpp,$(wildcard $(ROOT)/model/*.cpp)))
MODEL_MAIN := $(MODEL_OBJ)/main.o
MODEL_TEST := $(patsubst $(ROOT)/tests/model/%.cpp,$(MODEL_OBJ)/tests/%.o,\
                  $(wildcard $(ROOT)/tests/model/*.cpp))

.PHONY: model test-model
all: model
test: test-model

model: $(BUILD)/bin/suitra_model

test-model: $(BUILD)/bin/model_tests
	$(BUILD)/bin/model_tests $(ROOT)/tests/cases/model

# ------------------------------------------------------------------------
# Verilated logic
# ------------------------------------------------------------------------

# Two jobs at most, and the build stays out of the source tree
$(MODEL_VERILATED)/libVsuitra_logic.a: $(MODEL_RTL)
	@mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) --cc --build -j 2 -O3 -Wno-fatal --top-module suitra_logic \
	    --Mdir $(MODEL_VERILATED) -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" $(MODEL_RTL) \
	    > $(MODEL_BUILD)/verilator.log 2>&1 || { tail -20 $(MODEL_BUILD)/verilator.log; exit 1; }

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/libVsuitra_logic.a

# ------------------------------------------------------------------------
# Model and tests
# ------------------------------------------------------------------------

$(BUILD)/bin/suitra_model: $(MODEL_MAIN) $(MODEL_LIB) $(MODEL_VERILATED)/libVsuitra_logic.a
	@mkdir -p $(dir $@)
	$(MODEL_CXX) -o $@ $(MODEL_MAIN) $(MODEL_LIB) $(MODEL_LIBS)

$(BUILD)/bin/model_tests: $(MODEL_TEST) $(MODEL_LIB) $(MODEL_VERILATED)/libVsuitra_logic.a
	@mkdir -p $(dir $@)
	$(MODEL_CXX) -o $@ $(MODEL_TEST) $(MODEL_LIB) $(MODEL_LIBS)

$(MODEL_OBJ)/%.o: $(ROOT)/model/%.cpp $(MODEL_VERILATED)/libVsuitra_logic.a
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_OBJ)/tests/%.o: $(ROOT)/tests/model/%.cpp $(MODEL_VERILATED)/libVsuitra_logic.a
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

-include $(wildcard $(MODEL_OBJ)/*.d $(MODEL_OBJ)/tests/*.d)
