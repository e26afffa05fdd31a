# Link model build

ROOT := ..
BUILD := $(ROOT)/build/model
VERILATOR ?= verilator
CXX ?= g++
OPT := -O2
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

RTL := $(wildcard $(ROOT)/rtl/*.sv)
RTL_HEADERS := $(wildcard $(ROOT)/rtl/*.svh)
EQUATIONS := params.cpp link.cpp
HEADERS := params.h link.h bit_order.h firmware_host.h link_run.h scenarios.h $(ROOT)/fw/purlin_host.h
VERILATOR_FLAGS := --cc -O2 -Wno-fatal -I$(ROOT)/rtl
SUBMAKE_FLAGS := OPT_FAST=$(OPT) OPT_SLOW=-O1 OPT_GLOBAL=$(OPT) CXX=$(CXX)
CXXFLAGS := -std=c++17 $(OPT) -Wall -I. -I$(BUILD)/tx -I$(BUILD)/rx \
            -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

# Training firmware linked into the model, and the folder of that build
FIRMWARE ?= $(ROOT)/fw/train.c
FIRMWARE_BUILD ?= $(BUILD)
FIRMWARE_HEADERS := $(ROOT)/fw/purlin_host.h $(ROOT)/fw/purlin_regs.h
FIRMWARE_CFLAGS := -std=c11 $(OPT) -Wall -Wextra -pedantic -I$(ROOT)/fw
MODEL_OBJECTS := $(BUILD)/main.o $(BUILD)/scenarios.o $(BUILD)/link_run.o $(BUILD)/firmware_host.o \
                 $(EQUATIONS:%.cpp=$(BUILD)/%.o)
VERILATED := $(BUILD)/tx/Vpurlin_tx__ALL.a $(BUILD)/rx/Vpurlin_rx__ALL.a

.PHONY: all test clean FORCE

all: $(BUILD)/purlin_model $(BUILD)/model_test

test: $(BUILD)/model_test

# Verilate each die into its own folder and library
$(BUILD)/tx/Vpurlin_tx__ALL.a: $(RTL) $(RTL_HEADERS) Makefile
	rm -rf $(BUILD)/tx && mkdir -p $(BUILD)/tx
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module purlin_tx --prefix Vpurlin_tx -Mdir $(BUILD)/tx $(RTL)
	$(MAKE) -C $(BUILD)/tx -f Vpurlin_tx.mk $(SUBMAKE_FLAGS) Vpurlin_tx__ALL.a libverilated.a

$(BUILD)/rx/Vpurlin_rx__ALL.a: $(RTL) $(RTL_HEADERS) Makefile
	rm -rf $(BUILD)/rx && mkdir -p $(BUILD)/rx
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module purlin_rx --prefix Vpurlin_rx -Mdir $(BUILD)/rx $(RTL)
	$(MAKE) -C $(BUILD)/rx -f Vpurlin_rx.mk $(SUBMAKE_FLAGS) Vpurlin_rx__ALL.a

# Compile each source once, the equations for both the model and the test program
$(BUILD)/%.o: %.cpp $(HEADERS) Makefile
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# Compile the link run only after Verilator has written the headers of both dies
$(BUILD)/link_run.o: link_run.cpp $(HEADERS) Makefile $(VERILATED)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# Record which firmware file the build takes, so that naming another one relinks
$(FIRMWARE_BUILD)/firmware.path: FORCE
	@mkdir -p $(@D)
	@echo '$(abspath $(FIRMWARE))' | cmp -s - $@ || echo '$(abspath $(FIRMWARE))' > $@

$(FIRMWARE_BUILD)/firmware.o: $(FIRMWARE) $(FIRMWARE_HEADERS) $(FIRMWARE_BUILD)/firmware.path Makefile
	$(CC) $(FIRMWARE_CFLAGS) -c -o $@ $(FIRMWARE)

$(FIRMWARE_BUILD)/purlin_model: $(MODEL_OBJECTS) $(FIRMWARE_BUILD)/firmware.o $(VERILATED)
	$(CXX) $(OPT) -o $@ $(MODEL_OBJECTS) $(FIRMWARE_BUILD)/firmware.o $(VERILATED) $(BUILD)/tx/libverilated.a \
	    -pthread -latomic

$(BUILD)/model_test: $(BUILD)/test_main.o $(BUILD)/firmware_host.o $(EQUATIONS:%.cpp=$(BUILD)/%.o)
	$(CXX) $(OPT) -o $@ $^

clean:
	rm -rf $(BUILD)
