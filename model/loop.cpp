#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double ready_window = 0.05;
constexpr double slot_cycles = 2;
constexpr double simpson_panel = 0.25e-9;
constexpr double pumping_step = 1e-9;
constexpr double idle_step = 10e-9;
constexpr double slowest_ring = 1e6;

int high_count(int count)
{
    const int modulus = count / 2;
    return 2 * ((modulus + 1) / 2);
}

}

void Filter::charge(double dt, double current, double& vctl_after, double& vint_after) const
{
    const double total = c1 + c2;
    const double tau = r1 * c1 * c2 / total;
    const double settled = current * r1 * c1 / total;
    const double difference = settled + (vctl - vint - settled) * std::exp(-dt / tau);
    const double charge = c1 * vint + c2 * vctl + current * dt;
    vctl_after = (charge + c1 * difference) / total;
    vint_after = (charge - c2 * difference) / total;
}

double Filter::relax(double from, double level, double dt, double tau)
{
    return level + (from - level) * std::exp(-dt / tau);
}

Loop::Loop(const Params& params, double vctl, double vint)
    : params_(params), filter_{params.r1, params.c1, params.c2, vctl, vint}
{
    count_ = 2 * controls_.modulus;
    rise_phase_ = phase_ + count_;
}

double Loop::ring_at(double vctl) const
{
    if (!controls_.bias_en)
        return 0;
    return std::max(slowest_ring, params_.ring[std::size_t(controls_.band)](vctl));
}

double Loop::frequency() const { return ring_at(filter_.vctl); }

bool Loop::ready() const { return std::abs(filter_.vctl - params_.precharge_fast) <= ready_window; }

bool Loop::slot() const
{
    if (controls_.div_rst || !controls_.bias_en)
        return false;
    const double delayed = phase_ - frequency() * params_.divider_delay;
    return std::abs(delayed - last_rise_phase_) <= slot_cycles ||
           std::abs(rise_phase_ - delayed) <= slot_cycles;
}

double Loop::current() const
{
    const double leak = params_.leak(filter_.vctl);
    if (controls_.freeze || !controls_.bias_en)
        return leak;
    double pump = 0;
    if (dn_)
        pump += params_.source(filter_.vctl);
    if (up_)
        pump -= params_.sink(filter_.vctl);
    return leak + pump_polarity * pump;
}

void Loop::predict(double dt, double& vctl, double& vint) const
{
    if (precharging()) {
        const double level = controls_.mid ? params_.precharge_mid : params_.precharge_fast;
        vctl = Filter::relax(filter_.vctl, level, dt, params_.precharge_tau);
        vint = Filter::relax(filter_.vint, level, dt, params_.precharge_tau);
        return;
    }
    filter_.charge(dt, current(), vctl, vint);
}

double Loop::phase_gain(double dt) const
{
    if (!controls_.bias_en || dt <= 0)
        return 0;

    // Simpson's rule over the exact vctl of the segment
    int panels = 2 * int(std::ceil(dt / (2 * simpson_panel)));
    panels = std::max(panels, 2);
    const double h = dt / panels;
    double sum = 0;
    for (int i = 0; i <= panels; ++i) {
        double vctl;
        double vint;
        predict(i * h, vctl, vint);
        const double weight = (i == 0 || i == panels) ? 1 : (i % 2 ? 4 : 2);
        sum += weight * ring_at(vctl);
    }
    return sum * h / 3;
}

double Loop::time_to_phase(double need, double limit) const
{
    if (need <= 0)
        return 0;
    if (phase_gain(limit) < need)
        return never;

    // Newton on the phase, kept inside the bracket
    double low = 0;
    double high = limit;
    double guess = std::min(limit, need / std::max(frequency(), slowest_ring));
    for (int i = 0; i < 60; ++i) {
        const double gained = phase_gain(guess);
        if (gained < need)
            low = guess;
        else
            high = guess;
        double vctl;
        double vint;
        predict(guess, vctl, vint);
        double next = guess + (need - gained) / std::max(ring_at(vctl), slowest_ring);
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        if (std::abs(next - guess) < 1e-17 || high - low < 1e-17)
            return next;
        guess = next;
    }
    return 0.5 * (low + high);
}

void Loop::advance(double dt)
{
    const double gained = phase_gain(dt);
    double vctl;
    double vint;
    predict(dt, vctl, vint);
    filter_.vctl = std::clamp(vctl, 0.0, params_.vdd);
    filter_.vint = std::clamp(vint, 0.0, params_.vdd);
    phase_ += gained;
}

void Loop::align_divider(double cycles_to_rise)
{
    rise_phase_ = phase_ + cycles_to_rise;
    fall_phase_ = never;
    fb_ = false;
}

void Loop::schedule_gate()
{
    const bool target = controls_.en && !controls_.div_rst;
    gate_target_ = target;
    if (target == gate_) {
        gate_at_ = never;
        return;
    }
    const double freq = frequency();
    if (freq <= 0) {
        // the gate's reset clears the latch once ck has stood still
        if (controls_.div_rst)
            gate_ = false;
        gate_at_ = never;
        return;
    }
    if (gate_at_ == never)
        gate_at_ = time_ + slot_cycles / freq;
}

void Loop::apply(const Controls& next)
{
    const Controls previous = controls_;
    controls_ = next;

    if (next.clr) {
        up_ = false;
        dn_ = false;
        reset_at_ = never;
    }

    if (next.div_rst && !previous.div_rst) {
        pending_.clear();
        if (fb_)
            pending_.push_back({time_, false});
        rise_phase_ = never;
        fall_phase_ = never;
    }
    if (!next.div_rst && previous.div_rst) {
        count_ = 2 * next.modulus;
        rise_phase_ = phase_ + count_;
    }

    if (next.en != previous.en || next.div_rst != previous.div_rst || next.bias_en != previous.bias_en)
        schedule_gate();
}

void Loop::ref_rise()
{
    if (controls_.clr)
        return;
    up_ = true;
    if (dn_ && reset_at_ == never)
        reset_at_ = time_ + params_.pfd_reset;
}

void Loop::edge(const FbEdge& edge, const std::function<void(const FbEdge&)>& on_fb)
{
    fb_ = edge.rising;
    if (edge.rising && !controls_.clr) {
        dn_ = true;
        if (up_ && reset_at_ == never)
            reset_at_ = time_ + params_.pfd_reset;
    }
    if (on_fb)
        on_fb(edge);
}

void Loop::run_to(double t, const std::function<void(const FbEdge&)>& on_fb)
{
    while (time_ < t) {
        const bool pumping = (up_ || dn_) && !controls_.freeze;
        double horizon = std::min({t, reset_at_, gate_at_, time_ + (pumping ? pumping_step : idle_step)});
        if (!pending_.empty())
            horizon = std::min(horizon, pending_.front().time);

        // divider count reached inside the segment
        const double target = std::min(rise_phase_, fall_phase_);
        const double reach = target == never ? never : time_to_phase(target - phase_, horizon - time_);
        if (reach != never) {
            advance(reach);
            time_ += reach;
            if (rise_phase_ <= fall_phase_) {
                pending_.push_back({time_ + params_.divider_delay, true});
                last_rise_phase_ = rise_phase_;
                count_ = 2 * controls_.modulus;
                fall_phase_ = rise_phase_ + high_count(count_);
                rise_phase_ += count_;
            } else {
                pending_.push_back({time_ + params_.divider_delay, false});
                fall_phase_ = never;
            }
        } else {
            advance(horizon - time_);
            time_ = horizon;
        }

        // events due now
        while (!pending_.empty() && pending_.front().time <= time_) {
            const FbEdge due = pending_.front();
            pending_.pop_front();
            edge(due, on_fb);
        }
        if (reset_at_ <= time_) {
            up_ = false;
            dn_ = false;
            reset_at_ = never;
        }
        if (gate_at_ <= time_) {
            gate_ = gate_target_;
            gate_at_ = never;
        }
    }
}

}
