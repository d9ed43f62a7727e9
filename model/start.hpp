#pragma once

#include "loop.hpp"

#include <cstdint>
#include <functional>
#include <memory>

namespace model {

struct LogicInputs {
    bool ref_clk = false;
    bool fb_clk = false;
    bool rst_n = false;
    bool slot = false;
    bool ready = false;
    bool closed = true;
    std::uint8_t addr = 0;
    std::uint8_t wdata = 0;
    bool we = false;
};

struct LogicOutputs {
    std::uint8_t rdata = 0;
    std::uint8_t band = 8;
    std::uint8_t mod = 5;
    bool bias_en = false;
    bool pre = false;
    bool mid = false;
    bool freeze = true;
    bool clr = true;
    bool div_rst = true;
    bool en = false;
    bool hold = true;
    bool lock = false;
    bool ref_lost = false;
    bool cal_fail = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual LogicOutputs eval(const LogicInputs& inputs) = 0;
};

// the Verilated enaclk_ctrl
std::unique_ptr<Logic> make_logic();

struct ColdStart {
    bool locked;
    bool cal_fail;
    double time;
    int band;
    double vctl;
};

constexpr int cold_start_cycles = 5000;

// divider phases at the pump's release that the lock time is taken over, evenly spaced over its count
constexpr int release_phases = 4;

// from reset release with the bias settled and vctl, vint at vdd, to en. A release_phase from 0 to 1
// restarts the divider when the logic releases the pump, with its next fb rise that share of its count
// later; a negative one leaves the divider where the search left it.
using StartObserver = std::function<void(const Loop& loop, const LogicOutputs& outputs)>;

ColdStart cold_start(const Params& params, Logic& logic, int n, int limit_cycles = cold_start_cycles,
                     const StartObserver& observer = {}, double release_phase = -1);

Controls controls_of(const LogicOutputs& outputs);

}
