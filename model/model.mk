MODEL_CORE := model/params.cpp model/linear.cpp model/loop.cpp model/runs.cpp model/start.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)
VERILATED := build/model/verilated
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
VERILATED_FLAGS = -Imodel -I$(VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
VERILATED_LIBS := $(VERILATED)/libVenaclk_ctrl.a $(VERILATED)/libverilated.a

.PHONY: model model-test
model: $(BIN)/enaclk_model

$(VERILATED)/libVenaclk_ctrl.a: $(wildcard rtl/*.sv)
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	verilator --cc rtl/enaclk_ctrl.sv -y rtl --top-module enaclk_ctrl --Mdir $(VERILATED) --build -j 1

$(VERILATED)/libverilated.a: $(VERILATED)/libVenaclk_ctrl.a

$(BIN)/enaclk_model: $(MODEL_CORE) $(MODEL_HEADERS) model/main.cpp model/verilated_logic.cpp $(VERILATED_LIBS)
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -o $@ $(MODEL_CORE) model/main.cpp model/verilated_logic.cpp $(VERILATED_LIBS) -pthread

$(BIN)/model_test: $(MODEL_CORE) $(MODEL_HEADERS) model/verilated_logic.cpp tests/model_test.cpp $(VERILATED_LIBS)
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -o $@ $(MODEL_CORE) model/verilated_logic.cpp tests/model_test.cpp $(VERILATED_LIBS) -pthread

model-test: $(BIN)/model_test $(BIN)/enaclk_model
	$(BIN)/model_test

# self-checking bench of the logic, closed around the loop
.PHONY: logic-bench
logic-bench: $(BIN)/logic_bench

$(BIN)/logic_bench: $(MODEL_CORE) $(MODEL_HEADERS) model/verilated_logic.cpp model/logic_bench.cpp $(VERILATED_LIBS)
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -o $@ $(MODEL_CORE) model/verilated_logic.cpp model/logic_bench.cpp $(VERILATED_LIBS) -pthread
