#pragma once

#include "params.hpp"

#include <array>
#include <deque>
#include <functional>
#include <limits>
#include <vector>

namespace model {

constexpr double never = std::numeric_limits<double>::infinity();

// R1 from vctl to vint, C1 on vint, C2 on vctl
struct Filter {
    double r1;
    double c1;
    double c2;
    double vctl;
    double vint;

    // both nodes after dt with a constant current into vctl
    void charge(double dt, double current, double& vctl_after, double& vint_after) const;
    // one node after dt pulled towards level
    static double relax(double from, double level, double dt, double tau);
};

// settings of the analog blocks that the logic drives
struct Controls {
    int band = 8;
    int modulus = 10;
    bool bias_en = true;
    bool pre = false;
    bool mid = false;
    bool freeze = false;
    bool clr = false;
    bool div_rst = false;
    bool en = false;
};

struct FbEdge {
    double time;
    bool rising;
};

// vctl, vint, the level that the ring's frequency follows, and the pump's delayed current
struct Analog {
    double vctl;
    double vint;
    double ring;
    double tail;
};

// x' = A x + b over the four of Analog, held as [A b; 0 0] acting on (x, 1)
using Generator = std::array<std::array<double, 5>, 5>;

class Loop {
public:
    Loop(const Params& params, double vctl, double vint);

    // analog state
    double time() const { return time_; }
    double vctl() const { return filter_.vctl; }
    double vint() const { return filter_.vint; }
    double frequency() const;
    bool ready() const;
    bool slot() const;
    bool closed() const { return !gate_; }
    bool fb() const { return fb_; }
    const Controls& controls() const { return controls_; }

    // divider, settings and PFD
    void align_divider(double cycles_to_rise);
    // the next fb rise a share of the divider's count from now, with fb low and no edge in flight
    void restart_divider(double share);
    void apply(const Controls& next);
    void ref_rise();

    // runs to t, calling back on every fb edge with the state at that edge
    void run_to(double t, const std::function<void(const FbEdge&)>& on_fb = {});

    // a mis-wired pump drives vctl away from lock
    double pump_polarity = 1;
    // the step's fitted terms: the pump's current scaled, a constant current into vctl, and the ring's
    // frequency off its curve by a share
    double pump_scale = 1;
    double extra_current = 0;
    double ring_offset = 0;

private:
    double ring_at(double vctl) const;
    double leak() const;
    double pump_current() const;
    bool precharging() const { return controls_.pre || controls_.mid; }
    bool has_delays() const { return params_.ring_lag > 0 || params_.tail_share > 0; }
    Analog state() const { return {filter_.vctl, filter_.vint, ring_level_, tail_}; }
    double control(const Analog& analog) const { return params_.ring_lag > 0 ? analog.ring : analog.vctl; }
    Generator generator() const;
    Analog predict(double dt) const;
    std::vector<Analog> samples(double dt, int panels) const;
    double phase_gain(double dt) const;
    double time_to_phase(double need, double limit) const;
    void advance(double dt);
    void edge(const FbEdge& edge, const std::function<void(const FbEdge&)>& on_fb);
    void schedule_gate();

    const Params& params_;
    Filter filter_;
    double ring_level_;
    double tail_ = 0;
    Controls controls_;
    double time_ = 0;
    double phase_ = 0;

    // divider, in ring cycles
    int count_ = 20;
    double rise_phase_ = 0;
    double fall_phase_ = never;
    double last_rise_phase_ = -never;
    std::deque<FbEdge> pending_;
    bool fb_ = false;

    // PFD
    bool up_ = false;
    bool dn_ = false;
    double reset_at_ = never;

    // clock gate's latched enable
    bool gate_ = false;
    bool gate_target_ = false;
    double gate_at_ = never;
};

}
