#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace model {

namespace {

using complex = std::complex<double>;

complex laplace(double freq) { return complex(0.0, 2 * pi * freq); }

}

LinearLoop::LinearLoop(double icp, double kvco, double n, double r1, double c1, double c2)
    : icp(icp), kvco(std::abs(kvco)), n(n), r1(r1), c1(c1), c2(c2)
{
}

LinearLoop::LinearLoop(const Params& params, const LockPoint& point)
    : LinearLoop(point.icp, point.kvco, point.n, params.r1, params.c1, params.c2)
{
    ring_lag = params.ring_lag;
    tail_share = params.tail_share;
    tail_tau = params.tail_tau;
    divider_delay = params.delay(point.n / 2);
}

complex LinearLoop::impedance(double freq) const
{
    const complex s = laplace(freq);
    const double series = c1 * c2 / (c1 + c2);
    return (1.0 + s * r1 * c1) / (s * (c1 + c2) * (1.0 + s * r1 * series));
}

complex LinearLoop::pump(double freq) const
{
    return 1.0 - tail_share + tail_share / (1.0 + laplace(freq) * tail_tau);
}

complex LinearLoop::ring(double freq) const { return 1.0 / (1.0 + laplace(freq) * ring_lag); }

complex LinearLoop::divider(double freq) const { return std::exp(-laplace(freq) * divider_delay); }

complex LinearLoop::open(double freq) const
{
    // Icp/(2 pi) * Z * 2 pi Kvco / s / N, with the pump's tail, the ring's lag and the divider's delay
    return icp * pump(freq) * kvco * ring(freq) * impedance(freq) * divider(freq) / (laplace(freq) * n);
}

double LinearLoop::bandwidth() const
{
    const auto below = [&](double freq) { return std::norm(closed(freq)) < 0.5; };
    const double decade = std::pow(10.0, 1.0 / 400);
    double low = 1e3;
    if (below(low))
        throw ModelError("closed loop is already 3 dB down at 1 kHz");
    for (double high = low * decade; high < 1e11; low = high, high *= decade) {
        if (!below(high))
            continue;
        for (int i = 0; i < 60; ++i) {
            const double middle = std::sqrt(low * high);
            (below(middle) ? high : low) = middle;
        }
        return std::sqrt(low * high);
    }
    throw ModelError("closed loop never falls 3 dB below 100 GHz");
}

double LinearLoop::peaking_db() const
{
    const auto gain = [&](double freq) { return std::abs(closed(freq)); };
    const double decade = std::pow(10.0, 1.0 / 400);
    double best = 1e3;
    for (double freq = 1e3; freq < 1e11; freq *= decade)
        if (gain(freq) > gain(best))
            best = freq;

    // golden section on log frequency around the best grid point
    double low = std::log(best / decade);
    double high = std::log(best * decade);
    const double ratio = 0.5 * (std::sqrt(5.0) - 1);
    for (int i = 0; i < 80; ++i) {
        const double a = high - ratio * (high - low);
        const double b = low + ratio * (high - low);
        if (gain(std::exp(a)) < gain(std::exp(b)))
            low = a;
        else
            high = b;
    }
    const double peak = std::max(gain(best), gain(std::exp(0.5 * (low + high))));
    return std::max(0.0, 20 * std::log10(peak));
}

double lock_vctl(const Params& params, int band, double freq)
{
    const Curve& ring = params.ring[std::size_t(band)];
    double fast = params.window_fast;
    double slow = params.window_slow;
    if (ring(fast) < freq || ring(slow) > freq)
        return std::nan("");
    for (int i = 0; i < 100; ++i) {
        const double middle = 0.5 * (fast + slow);
        (ring(middle) > freq ? fast : slow) = middle;
    }
    return 0.5 * (fast + slow);
}

namespace {

// a band whose lock point is judged needs its curve's bend, not only its ends
constexpr std::size_t lock_curve_points = 5;

double counts(const Params& params, int band, int n)
{
    return search_window * params.ring[std::size_t(band)](params.window_fast) / (n * params.fref);
}

}

int chosen_band(const Params& params, int n, int margin)
{
    for (int band = band_count - 1; band >= 0; --band)
        if (counts(params, band, n) >= search_window + margin)
            return band;
    return -1;
}

SearchResult lock_points(const Params& params, int margin)
{
    SearchResult result;
    const double threshold = search_window + margin;
    for (int n = 10; n <= 20; n += 2) {
        const int band = chosen_band(params, n, margin);
        if (band < 0) {
            result.unreachable.push_back("N " + std::to_string(n) + ": no band passes the search at the window's fast end");
            continue;
        }

        // one count either way can tip the choice
        std::vector<int> candidates = {band};
        if (band + 1 < band_count && counts(params, band + 1, n) >= threshold - 1)
            candidates.push_back(band + 1);
        if (band > 0 && counts(params, band, n) < threshold + 1)
            candidates.push_back(band - 1);

        for (int candidate : candidates) {
            const double target = n * params.fref;
            const double vctl = lock_vctl(params, candidate, target);
            if (std::isnan(vctl)) {
                result.unreachable.push_back("N " + std::to_string(n) + ", band " + std::to_string(candidate) +
                                             ": the curve does not cross N fref inside the window");
                continue;
            }
            const Curve& ring = params.ring[std::size_t(candidate)];
            if (ring.size() < lock_curve_points)
                throw InputError("band " + std::to_string(candidate) + " can be chosen for N " + std::to_string(n) +
                                 " but its curve has " + std::to_string(ring.size()) + " points, a lock point needs " +
                                 std::to_string(lock_curve_points));
            const double kvco = ring.slope(vctl);
            result.points.push_back({candidate, n, vctl, kvco, params.icp(vctl)});
        }
    }
    return result;
}

SearchTrace logic_search(const std::function<double(int)>& fast, double target, int margin)
{
    const auto passes = [&](int band) { return search_window * fast(band) / target >= search_window + margin; };
    SearchTrace trace{0, false, {}};
    for (int bit = 3; bit >= 0; --bit) {
        const int trial = trace.band | (1 << bit);
        trace.visited.push_back(trial);
        if (passes(trial))
            trace.band = trial;
    }
    if (std::find(trace.visited.begin(), trace.visited.end(), trace.band) == trace.visited.end())
        trace.visited.push_back(trace.band);
    trace.confirmed = passes(trace.band);
    return trace;
}

SearchResult cross_lock_points(const Params& params, int margin)
{
    SearchResult result;
    for (const auto& [temp, measured] : params.cross) {
        char label[48];
        std::snprintf(label, sizeof label, "calibrated at %g C", temp);
        const auto fast = [&, &measured = measured](int band) {
            const auto found = measured.find(band);
            if (found == measured.end())
                throw InputError(std::string("the search ") + label + " visits band " + std::to_string(band) +
                                 ", which has no cross record");
            return found->second;
        };
        for (int n = 10; n <= 20; n += 2) {
            const double target = n * params.fref;
            std::vector<int> bands;
            for (int step : {-1, 0, 1}) {
                const SearchTrace trace = logic_search(fast, target, margin + step);
                const std::string where = "N " + std::to_string(n) + " " + label;
                if (!trace.confirmed) {
                    result.unreachable.push_back(where + ": no band passes the search");
                    continue;
                }
                if (std::find(bands.begin(), bands.end(), trace.band) != bands.end())
                    continue;
                bands.push_back(trace.band);
                const double vctl = lock_vctl(params, trace.band, target);
                if (std::isnan(vctl)) {
                    result.unreachable.push_back(where + ", band " + std::to_string(trace.band) +
                                                 ": the corner's own curve does not cross N fref inside the window");
                    continue;
                }
                const Curve& ring = params.ring[std::size_t(trace.band)];
                if (ring.size() < lock_curve_points)
                    throw InputError("band " + std::to_string(trace.band) + " is left by the search " + label +
                                     " for N " + std::to_string(n) + " but its curve has " + std::to_string(ring.size()) +
                                     " points, a lock point needs " + std::to_string(lock_curve_points));
                LockPoint point{trace.band, n, vctl, ring.slope(vctl), params.icp(vctl)};
                point.calibrated = temp;
                result.points.push_back(point);
            }
        }
    }
    return result;
}

std::size_t largest(const std::vector<double>& keys)
{
    if (keys.empty())
        throw ModelError("no value to pick a worst from");
    std::size_t best = 0;
    for (std::size_t i = 1; i < keys.size(); ++i)
        if (keys[i] > keys[best])
            best = i;
    return best;
}

std::size_t smallest(const std::vector<double>& keys)
{
    std::vector<double> negated;
    for (double key : keys)
        negated.push_back(-key);
    return largest(negated);
}

double output_time_psd(const Params& params, const LockPoint& point, const NoiseSource& source, double freq)
{
    const LinearLoop loop(params, point);
    const complex s = laplace(freq);
    const double fout = point.n * params.fref;
    const complex error = loop.error(freq);
    const double density = source(freq);
    switch (source.kind) {
    case NoiseKind::timing:
        return std::norm(loop.closed(freq)) * density;
    case NoiseKind::current:
        return std::norm(loop.kvco * loop.ring(freq) * loop.impedance(freq) * error / (s * fout)) * density;
    case NoiseKind::series: {
        const double series = params.c1 * params.c2 / (params.c1 + params.c2);
        const complex divider = params.c1 / (params.c1 + params.c2) / (1.0 + s * params.r1 * series);
        return std::norm(loop.kvco * loop.ring(freq) * divider * error / (s * fout)) * density;
    }
    case NoiseKind::freq: {
        // the ring's frequency noise follows its current, so it scales with the square of the frequency
        const double scale = fout / params.noise_ring;
        return std::norm(error / (s * fout)) * density * scale * scale;
    }
    }
    return 0;
}

Jitter jitter(const Params& params, const LockPoint& point, double from, double to)
{
    if (params.noise.empty())
        throw InputError("no noise record: jitter cannot be estimated");
    Jitter result{{}, 0};
    const int steps = int(std::ceil(400 * std::log10(to / from)));
    const double ratio = std::pow(to / from, 1.0 / steps);
    double sum = 0;
    for (const NoiseSource& source : params.noise) {
        double integral = 0;
        double freq = from;
        double previous = output_time_psd(params, point, source, freq) * freq;
        for (int i = 1; i <= steps; ++i) {
            freq = from * std::pow(ratio, i);
            const double current = output_time_psd(params, point, source, freq) * freq;
            integral += 0.5 * (previous + current) * std::log(ratio);
            previous = current;
        }
        result.shares.push_back({source.name, std::sqrt(integral)});
        sum += integral;
    }
    result.total_s = std::sqrt(sum);
    return result;
}

}
