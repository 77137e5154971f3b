# Loop model and harness, linked with the Verilated logic (top horvek_ctrl)

ROOT := $(abspath $(CURDIR)/..)
RTL_DIR ?= $(ROOT)/rtl
SW_DIR := $(ROOT)/sw
BUILD ?= $(ROOT)/build
MODEL_BUILD := $(BUILD)/model
VERILATOR_BUILD := $(BUILD)/verilator

CXX ?= g++
ifeq ($(origin CC),default)
CC := gcc
endif
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra
CFLAGS := -O2 -std=c99 -Wall -Wextra -pedantic
INCLUDES := -I$(CURDIR) -I$(SW_DIR) -isystem $(VERILATOR_BUILD) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

RTL_SOURCES := $(sort $(wildcard $(RTL_DIR)/*.sv))
SOURCES := horvek_params.cpp horvek_model.cpp horvek_bench.cpp cases.cpp platform.cpp harness.cpp
SW_SOURCES := $(sort $(wildcard $(SW_DIR)/*.c))
OBJECTS := $(SOURCES:%.cpp=$(MODEL_BUILD)/%.o) $(SW_SOURCES:$(SW_DIR)/%.c=$(MODEL_BUILD)/sw/%.o)
LOGIC_LIBRARY := $(VERILATOR_BUILD)/Vhorvek_ctrl__ALL.a
HARNESS := $(MODEL_BUILD)/horvek_harness

.PHONY: all clean
all: $(HARNESS)

# Verilated logic; warnings are printed but do not stop the build
$(LOGIC_LIBRARY): $(RTL_SOURCES) | $(VERILATOR_BUILD)
	@test -n "$(RTL_SOURCES)" || { echo "model: no RTL in $(RTL_DIR)"; exit 1; }
	$(VERILATOR) --cc --build -j 1 -Wno-fatal --top-module horvek_ctrl --Mdir $(VERILATOR_BUILD) -CFLAGS -std=c++17 \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CXX=$(CXX)" $(RTL_SOURCES)

$(MODEL_BUILD)/%.o: %.cpp $(wildcard *.h) $(wildcard $(SW_DIR)/*.h) $(LOGIC_LIBRARY) | $(MODEL_BUILD)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

# the C bring-up routine, as C99
$(MODEL_BUILD)/sw/%.o: $(SW_DIR)/%.c $(wildcard $(SW_DIR)/*.h) | $(MODEL_BUILD)/sw
	$(CC) $(CFLAGS) -I$(SW_DIR) -c $< -o $@

$(HARNESS): $(OBJECTS) $(LOGIC_LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJECTS) $(LOGIC_LIBRARY) $(VERILATOR_BUILD)/libverilated.a -pthread

$(MODEL_BUILD) $(MODEL_BUILD)/sw $(VERILATOR_BUILD):
	mkdir -p $@

clean:
	rm -rf $(MODEL_BUILD) $(VERILATOR_BUILD)
