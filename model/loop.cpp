#include "loop.hpp"

#include <algorithm>
#include <array>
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

using Matrix = Generator;
constexpr std::size_t order = 5;

Matrix identity()
{
    Matrix unit{};
    for (std::size_t i = 0; i < order; ++i)
        unit[i][i] = 1;
    return unit;
}

Matrix product(const Matrix& left, const Matrix& right)
{
    Matrix result{};
    for (std::size_t i = 0; i < order; ++i)
        for (std::size_t k = 0; k < order; ++k)
            for (std::size_t j = 0; j < order; ++j)
                result[i][j] += left[i][k] * right[k][j];
    return result;
}

// exp(generator t) by scaling and squaring a Taylor series
Matrix exponential(const Matrix& generator, double t)
{
    double norm = 0;
    for (const auto& row : generator) {
        double sum = 0;
        for (double entry : row)
            sum += std::abs(entry * t);
        norm = std::max(norm, sum);
    }
    const int squarings = norm > 0.5 ? int(std::ceil(std::log2(norm / 0.5))) : 0;
    const double scaled = t / std::ldexp(1.0, squarings);
    Matrix term = identity();
    Matrix sum = identity();
    for (int k = 1; k <= 14; ++k) {
        term = product(term, generator);
        for (auto& row : term)
            for (double& entry : row)
                entry *= scaled / k;
        for (std::size_t i = 0; i < order; ++i)
            for (std::size_t j = 0; j < order; ++j)
                sum[i][j] += term[i][j];
    }
    for (int i = 0; i < squarings; ++i)
        sum = product(sum, sum);
    return sum;
}

Analog propagate(const Matrix& transition, const Analog& from)
{
    const std::array<double, order> x = {from.vctl, from.vint, from.ring, from.tail, 1.0};
    std::array<double, order> y{};
    for (std::size_t i = 0; i < order; ++i)
        for (std::size_t j = 0; j < order; ++j)
            y[i] += transition[i][j] * x[j];
    return {y[0], y[1], y[2], y[3]};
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
    : params_(params), filter_{params.r1, params.c1, params.c2, vctl, vint}, ring_level_(vctl)
{
    count_ = 2 * controls_.modulus;
    rise_phase_ = phase_ + count_;
}

double Loop::ring_at(double vctl) const
{
    if (!controls_.bias_en)
        return 0;
    return std::max(slowest_ring, (1 + ring_offset) * params_.ring[std::size_t(controls_.band)](vctl));
}

double Loop::frequency() const { return ring_at(control(state())); }

bool Loop::ready() const { return std::abs(filter_.vctl - params_.precharge_fast) <= ready_window; }

bool Loop::slot() const
{
    if (controls_.div_rst || !controls_.bias_en)
        return false;
    const double delayed = phase_ - frequency() * params_.delay(controls_.modulus);
    return std::abs(delayed - last_rise_phase_) <= slot_cycles ||
           std::abs(rise_phase_ - delayed) <= slot_cycles;
}

double Loop::leak() const { return params_.leak(filter_.vctl) + extra_current; }

double Loop::pump_current() const
{
    if (controls_.freeze || !controls_.bias_en || precharging())
        return 0;
    double pump = 0;
    if (dn_)
        pump += params_.source(filter_.vctl);
    if (up_)
        pump -= params_.sink(filter_.vctl);
    return pump_polarity * pump_scale * pump;
}

Generator Loop::generator() const
{
    // the ring's level lags vctl, and the tail holds back its share of the pump's current
    const double level = controls_.mid ? params_.precharge_mid : params_.precharge_fast;
    Generator rates{};
    const double share = params_.tail_share;
    const double pump = pump_current();
    if (params_.ring_lag > 0) {
        rates[2][0] = 1 / params_.ring_lag;
        rates[2][2] = -1 / params_.ring_lag;
    }
    if (share > 0) {
        rates[3][3] = -1 / params_.tail_tau;
        rates[3][4] = pump / params_.tail_tau;
    }
    if (precharging()) {
        const double rate = 1 / params_.precharge_tau;
        rates[0][0] = rates[1][1] = -rate;
        rates[0][4] = rates[1][4] = rate * level;
    } else {
        const double conductance = 1 / params_.r1;
        rates[0][0] = -conductance / params_.c2;
        rates[0][1] = conductance / params_.c2;
        rates[0][3] = share / params_.c2;
        rates[0][4] = (leak() + (1 - share) * pump) / params_.c2;
        rates[1][0] = conductance / params_.c1;
        rates[1][1] = -conductance / params_.c1;
    }
    return rates;
}

Analog Loop::predict(double dt) const
{
    if (has_delays())
        return propagate(exponential(generator(), dt), state());

    // without lag or tail, vctl and vint in closed form
    Analog next{0, 0, 0, 0};
    if (precharging()) {
        const double level = controls_.mid ? params_.precharge_mid : params_.precharge_fast;
        next.vctl = Filter::relax(filter_.vctl, level, dt, params_.precharge_tau);
        next.vint = Filter::relax(filter_.vint, level, dt, params_.precharge_tau);
    } else {
        filter_.charge(dt, leak() + pump_current(), next.vctl, next.vint);
    }
    next.ring = next.vctl;
    return next;
}

std::vector<Analog> Loop::samples(double dt, int panels) const
{
    std::vector<Analog> states;
    const double h = dt / panels;
    if (!has_delays()) {
        for (int i = 0; i <= panels; ++i)
            states.push_back(predict(i * h));
        return states;
    }
    const Matrix step = exponential(generator(), h);
    states.push_back(state());
    for (int i = 0; i < panels; ++i)
        states.push_back(propagate(step, states.back()));
    return states;
}

double Loop::phase_gain(double dt) const
{
    if (!controls_.bias_en || dt <= 0)
        return 0;

    // Simpson's rule over the exact vctl of the segment
    int panels = 2 * int(std::ceil(dt / (2 * simpson_panel)));
    panels = std::max(panels, 2);
    const std::vector<Analog> states = samples(dt, panels);
    double sum = 0;
    for (int i = 0; i <= panels; ++i) {
        const double weight = (i == 0 || i == panels) ? 1 : (i % 2 ? 4 : 2);
        sum += weight * ring_at(control(states[std::size_t(i)]));
    }
    return sum * dt / panels / 3;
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
        double next = guess + (need - gained) / std::max(ring_at(control(predict(guess))), slowest_ring);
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
    const Analog next = predict(dt);
    filter_.vctl = std::clamp(next.vctl, 0.0, params_.vdd);
    filter_.vint = std::clamp(next.vint, 0.0, params_.vdd);
    ring_level_ = params_.ring_lag > 0 ? std::clamp(next.ring, 0.0, params_.vdd) : filter_.vctl;
    tail_ = next.tail;
    phase_ += gained;
}

void Loop::align_divider(double cycles_to_rise)
{
    rise_phase_ = phase_ + cycles_to_rise;
    fall_phase_ = never;
    fb_ = false;
}

void Loop::restart_divider(double share)
{
    pending_.clear();
    align_divider(share * count_);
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
                pending_.push_back({time_ + params_.delay(count_ / 2), true});
                last_rise_phase_ = rise_phase_;
                count_ = 2 * controls_.modulus;
                fall_phase_ = rise_phase_ + high_count(count_);
                rise_phase_ += count_;
            } else {
                pending_.push_back({time_ + params_.delay(count_ / 2), false});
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
