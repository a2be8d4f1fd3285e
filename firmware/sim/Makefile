# ----------------------------------------------------------------------------
# Makefile  bring-up code against the logic and loop model
# ----------------------------------------------------------------------------

ROOT     := $(abspath ../..)
SIM      := $(ROOT)/firmware/sim
FIRMWARE ?= $(ROOT)/firmware
BUILD    ?= $(ROOT)/build/firmware/bench
MODEL    ?= $(BUILD)/verilator
IMAGE    ?= $(BUILD)/bringup
CASES    ?= $(BUILD)/error_cases
JOBS     ?= 2
STEPS    ?=

CC       := cc
CXX      := c++
CFLAGS   := -std=c99 -O2 -Wall -Wextra -pedantic
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

LOGIC    := sync_bits edge_counter reset_sync divider lock_detect stiquad_seq stiquad_regs \
            hk_mash pword stiquad_logic
SOURCES  := $(addprefix $(ROOT)/,$(shell cat $(ROOT)/model/files.f)) \
            $(patsubst %,$(ROOT)/rtl/%.sv,$(LOGIC)) $(SIM)/firmware_top.sv
HEADERS  := $(wildcard $(FIRMWARE)/*.h)
OBJECTS  := $(IMAGE).objects

.PHONY: all run cases

all: $(IMAGE) $(CASES)

run: $(IMAGE)
	$(IMAGE) $(if $(STEPS),--steps $(STEPS))

cases: $(CASES)
	$(CASES)

# ----------------------------------------------------------------------------
# Verilated logic and model, shared by every image
# ----------------------------------------------------------------------------

$(MODEL)/model.objects: $(SOURCES) $(SIM)/model_bus.cpp $(SIM)/model_bus.h $(SIM)/objects.mk
	mkdir -p $(MODEL)
	verilator --cc --timing --exe -Wno-fatal -Wno-lint -Wno-style -j $(JOBS) \
	    --top-module firmware_top -I$(ROOT)/model --Mdir $(MODEL) -o unused \
	    $(SOURCES) $(SIM)/model_bus.cpp > $(MODEL)/verilate.log 2>&1 \
	    || { cat $(MODEL)/verilate.log >&2; exit 1; }
	$(MAKE) -s -C $(MODEL) -f $(SIM)/objects.mk -j $(JOBS) model.objects \
	    > $(MODEL)/build.log 2>&1 || { cat $(MODEL)/build.log >&2; exit 1; }

# ----------------------------------------------------------------------------
# C code and the scripted run
# ----------------------------------------------------------------------------

$(OBJECTS)/%.o: $(FIRMWARE)/%.c $(HEADERS)
	mkdir -p $(OBJECTS)
	$(CC) $(CFLAGS) -I$(FIRMWARE) -c -o $@ $<

$(OBJECTS)/bringup.o: $(SIM)/bringup.cpp $(SIM)/model_bus.h $(HEADERS)
	mkdir -p $(OBJECTS)
	$(CXX) $(CXXFLAGS) -I$(FIRMWARE) -I$(SIM) -c -o $@ $<

$(IMAGE): $(OBJECTS)/bringup.o $(OBJECTS)/stiquad.o $(MODEL)/model.objects
	cd $(MODEL) && $(CXX) -o $@ $(OBJECTS)/bringup.o $(OBJECTS)/stiquad.o $$(cat model.objects)

# ----------------------------------------------------------------------------
# Error codes on a scripted register block, without the model
# ----------------------------------------------------------------------------

$(CASES): $(SIM)/error_cases.c $(FIRMWARE)/stiquad.c $(HEADERS)
	mkdir -p $(dir $@)
	$(CC) $(CFLAGS) -I$(FIRMWARE) -o $@ $(SIM)/error_cases.c $(FIRMWARE)/stiquad.c
