# The agmat engine. Z3_DIR is the z3 folder of the pinned z3-solver wheel (see the top Makefile).
CXX ?= g++
CXXFLAGS ?= -O2
CXXFLAGS += -std=c++17 -Wall -Wextra -Wno-unused-parameter
BUILD ?= ../build/engine

SOURCES := $(wildcard src/*.cpp)
LIBRARY := $(filter-out src/main.cpp,$(SOURCES))
OBJECTS := $(LIBRARY:src/%.cpp=$(BUILD)/%.o)
TESTS := $(wildcard tests/*.cpp)
TEST_OBJECTS := $(TESTS:tests/%.cpp=$(BUILD)/tests/%.o)

.PHONY: all check-z3 test clean
all: check-z3 $(BUILD)/agmat $(BUILD)/agmat-enumerate

check-z3:
	@if [ -z "$(Z3_DIR)" ] || [ ! -f "$(Z3_DIR)/include/z3++.h" ] || [ ! -f "$(Z3_DIR)/lib/libz3.so" ]; then \
	  echo "agmat: no z3++.h and libz3.so under Z3_DIR='$(Z3_DIR)'; run 'make' at the top, which installs the z3-solver wheel of requirements.txt into .venv" >&2; \
	  exit 1; fi

INCLUDES = -isystem $(Z3_DIR)/include
LIBS = -L$(Z3_DIR)/lib -Wl,-rpath,$(abspath $(Z3_DIR)/lib) -lz3 -llemon

$(BUILD)/%.o: src/%.cpp $(wildcard src/*.hpp) | check-z3
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(BUILD)/tests/%.o: tests/%.cpp $(wildcard src/*.hpp) | check-z3
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -Isrc -c $< -o $@

$(BUILD)/agmat: $(OBJECTS) $(BUILD)/main.o
	$(CXX) $(CXXFLAGS) $^ $(LIBS) -o $@

# The enumerator links no solver code: without libz3 it would not link if it did.
ENUMERATOR_OBJECTS := $(patsubst %,$(BUILD)/%.o,bound emit geometry netlist routing_graph rules template)
$(BUILD)/enumerator/enumerate.o: enumerator/enumerate.cpp $(wildcard src/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -c $< -o $@

$(BUILD)/agmat-enumerate: $(BUILD)/enumerator/enumerate.o $(ENUMERATOR_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -llemon -o $@

$(BUILD)/engine_tests: $(OBJECTS) $(TEST_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ $(LIBS) -o $@

# The doctests run in two halves side by side, one core each, every test file in one half only;
# each half's report is printed once both have ended, and either failing fails the target.
HALF := *test_stage.cpp,*test_placement.cpp
TESTS_RUN := $(BUILD:../%=%)
test: $(BUILD)/engine_tests $(BUILD)/agmat
	cd .. && { $(TESTS_RUN)/engine_tests -sf='$(HALF)' > $(TESTS_RUN)/tests/half1.txt 2>&1 & first=$$!; \
	  $(TESTS_RUN)/engine_tests -sfe='$(HALF)' > $(TESTS_RUN)/tests/half2.txt 2>&1; second=$$?; \
	  wait $$first; first=$$?; cat $(TESTS_RUN)/tests/half1.txt $(TESTS_RUN)/tests/half2.txt; \
	  test $$first -eq 0 && test $$second -eq 0; }

clean:
	rm -rf $(BUILD)
