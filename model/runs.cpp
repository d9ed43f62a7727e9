#include "runs.hpp"

#include <algorithm>
#include <cmath>

namespace model {

StepResponse step_response(const Params& params, int band, int n, double vctl, double step, int cycles,
                           double pump_polarity, const StepTerms& terms)
{
    if (band < 0 || band >= band_count)
        throw InputError("band must be 0 to 15");
    if (n < 10 || n > 20 || n % 2)
        throw InputError("N must be even, 10 to 20");
    if (cycles < 3)
        throw InputError("at least 3 cycles are needed to fit a correction factor");
    if (!(terms.gain > 0) || !std::isfinite(terms.gain) || !std::isfinite(terms.charge) ||
        !(std::abs(terms.offset) < 1))
        throw InputError("the gain scale must be positive and the charge and ring offset finite");

    Loop loop(params, vctl, vctl);
    loop.pump_polarity = pump_polarity;
    loop.pump_scale = terms.gain;
    loop.extra_current = terms.charge * params.fref;
    loop.ring_offset = terms.offset;
    Controls controls;
    controls.band = band;
    controls.modulus = n / 2;
    loop.apply(controls);

    // first ref edge S ahead of the fb edge that the ring is on course for
    const double period = 1 / params.fref;
    const double delay = params.delay(n / 2);
    const double first_ref = 1e-9 + std::abs(step) + delay;
    loop.align_divider(loop.frequency() * (first_ref + step - delay));

    std::vector<double> rises;
    const auto record = [&](const FbEdge& edge) {
        if (edge.rising)
            rises.push_back(edge.time);
    };
    std::vector<double> refs;
    for (int k = 0; k < cycles; ++k) {
        refs.push_back(first_ref + k * period);
        loop.run_to(refs.back(), record);
        loop.ref_rise();
    }
    loop.run_to(refs.back() + period, record);

    StepResponse response{{}, std::nan(""), loop.frequency(), std::nan(""), rises.size()};
    for (std::size_t k = 0; k < refs.size() && k < rises.size(); ++k)
        response.errors.push_back(rises[k] - refs[k]);
    if (!rises.empty()) {
        const double offset = rises.back() - refs.front();
        response.final_error = offset - std::round(offset / period) * period;
    }
    if (response.errors.size() >= 3)
        response.correction_factor = correction_factor(response.errors);
    return response;
}

double correction_factor(const std::vector<double>& errors)
{
    if (errors.size() < 3)
        throw ModelError("a correction factor needs at least 3 errors");
    const std::size_t count = errors.size() - 1;
    double mean_x = 0;
    double mean_y = 0;
    for (std::size_t k = 0; k < count; ++k) {
        mean_x += errors[k];
        mean_y += errors[k + 1] - errors[k];
    }
    mean_x /= double(count);
    mean_y /= double(count);
    double covariance = 0;
    double variance = 0;
    for (std::size_t k = 0; k < count; ++k) {
        const double x = errors[k] - mean_x;
        covariance += x * (errors[k + 1] - errors[k] - mean_y);
        variance += x * x;
    }
    if (!(variance > 0))
        throw ModelError("the errors do not vary, so no correction factor can be fitted");
    return -covariance / variance;
}

double hold_drift(const Params& params, const LockPoint& point, double duration)
{
    Filter filter{params.r1, params.c1, params.c2, point.vctl, point.vctl};
    const Curve& ring = params.ring[std::size_t(point.band)];
    const double start = ring(point.vctl);

    // the leak follows vctl, so it is taken afresh every 100 ns
    const int steps = std::max(1, int(std::ceil(duration / 100e-9)));
    const double dt = duration / steps;
    for (int i = 0; i < steps; ++i) {
        double vctl;
        double vint;
        filter.charge(dt, params.leak(filter.vctl), vctl, vint);
        filter.vctl = vctl;
        filter.vint = vint;
    }
    return 100 * (ring(filter.vctl) / start - 1);
}

}
