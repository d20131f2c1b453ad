# ------------------------------------------------------------------------
# fit.mk  Model fit tool and its tests
# ------------------------------------------------------------------------

FIT_CXX      := g++
FIT_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -MMD -MP
FIT_OBJ      := $(BUILD)/obj/fit

FIT_LIB  := $(addprefix $(FIT_OBJ)/,table.o edges.o dco.o ring.o detector.o fll.o params.o)
FIT_MAIN := $(FIT_OBJ)/main.o
FIT_TEST := $(patsubst $(ROOT)/tests/fit/%.cpp,$(FIT_OBJ)/tests/%.o,\
                $(wildcard $(ROOT)/tests/fit/*.cpp))
FIT_TEST += $(FIT_OBJ)/tests/common/harness.o

FIT_CASES   := $(ROOT)/tests/cases/fit
FIT_SCRATCH := $(BUILD)/fit_tests

.PHONY: fit test-fit
all: fit
test: test-fit

fit: $(BUILD)/bin/suitra_fit

test-fit: $(BUILD)/bin/fit_tests
	mkdir -p $(FIT_SCRATCH)
	$(BUILD)/bin/fit_tests $(FIT_CASES) $(FIT_SCRATCH)

# Link
$(BUILD)/bin/suitra_fit: $(FIT_MAIN) $(FIT_LIB)
	@mkdir -p $(dir $@)
	$(FIT_CXX) -o $@ $^

$(BUILD)/bin/fit_tests: $(FIT_TEST) $(FIT_LIB)
	@mkdir -p $(dir $@)
	$(FIT_CXX) -o $@ $^

# Compile
$(FIT_OBJ)/%.o: $(ROOT)/model/fit/%.cpp
	@mkdir -p $(dir $@)
	$(FIT_CXX) $(FIT_CXXFLAGS) -c -o $@ $<

$(FIT_OBJ)/tests/%.o: $(ROOT)/tests/fit/%.cpp
	@mkdir -p $(dir $@)
	$(FIT_CXX) $(FIT_CXXFLAGS) -I$(ROOT)/model/fit -c -o $@ $<

$(FIT_OBJ)/tests/common/%.o: $(ROOT)/tests/common/%.cpp
	@mkdir -p $(dir $@)
	$(FIT_CXX) $(FIT_CXXFLAGS) -c -o $@ $<

-include $(wildcard $(FIT_OBJ)/*.d $(FIT_OBJ)/tests/*.d $(FIT_OBJ)/tests/common/*.d)
