CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN := build/bin

.PHONY: all meas unit
all: meas

meas: $(BIN)/meas

$(BIN)/meas: meas/meas.cpp meas/main.cpp meas/meas.hpp
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/meas.cpp meas/main.cpp

$(BIN)/meas_test: meas/meas.cpp meas/meas.hpp tests/meas_test.cpp
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -o $@ meas/meas.cpp tests/meas_test.cpp

unit: $(BIN)/meas_test $(BIN)/meas
	$(BIN)/meas_test
	python3 tests/loop_test.py

CORNER ?= typ

.PHONY: test loop vco plots bench-%
test: unit
	signoff run signoff/enaclk.toml

loop: meas
	signoff sim signoff/enaclk.toml loop --corner $(CORNER)

vco: meas
	signoff sim signoff/enaclk.toml vco --corner $(CORNER)

bench-%:
	python3 benches/run.py benches/$*.sp --corner $(CORNER)

# plots from the vco and loop benches' outputs at typ (need matplotlib)
CURVES ?= build/signoff/enaclk.sim.vco/spec/vco/typ/curves.csv
WAVES ?= build/signoff/enaclk.sim.loop/spec/loop/typ/closed/waves.txt
plots: meas
	python3 doc/plots/curves.py $(CURVES) "ring tuning curves at typ with the corrector's load (vco bench, schematic)" doc/plots/vco_curves_typ.png
	python3 doc/plots/lock.py $(WAVES) "phase step of 1 ns at typ, N = 20, whole transistor loop (loop bench, schematic)" doc/plots/lock_typ.png

include model/model.mk
unit: model-test

# control logic: lint, synthesis without latches, the reset test and its own tests
LOGIC_RTL := rtl/enaclk_ctrl.sv
.PHONY: logic
logic:
	verilator --lint-only -Wall $(LOGIC_RTL)
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL); synth -top enaclk_ctrl; check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch*; stat"
	python3 tests/logic_test.py
	python3 benches/logic.py

# whole transistor loop from the phase step at one corner, recorded outside CI (about an hour of CPU)
.PHONY: loop-whole
loop-whole: meas
	python3 benches/loop.py --whole --corner $(CORNER)

loop: model
