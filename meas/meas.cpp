#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <utility>

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string text(double number)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", number);
    return buffer;
}

std::string at(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t position = 0;
    const char* blank = " \t\r";
    while ((position = line.find_first_not_of(blank, position)) != std::string::npos) {
        std::size_t end = line.find_first_of(blank, position);
        if (end == std::string::npos)
            end = line.size();
        fields.push_back(line.substr(position, end - position));
        position = end;
    }
    return fields;
}

bool parse(const std::string& field, double& number)
{
    char* end = nullptr;
    number = std::strtod(field.c_str(), &end);
    return end == field.c_str() + field.size() && std::isfinite(number);
}

// moments of the unit segment, g0 = int e^(-jxu) du and g1 = int u e^(-jxu) du
std::pair<std::complex<double>, std::complex<double>> moments(double x)
{
    const std::complex<double> j(0.0, 1.0);

    // the closed form cancels badly for short segments, so use the series there
    if (std::abs(x) < 1e-2) {
        std::complex<double> g0 = 0.0, g1 = 0.0, term = 1.0;
        for (int k = 0; k < 6; ++k) {
            g0 += term / double(k + 1);
            g1 += term / double(k + 2);
            term *= -j * x / double(k + 1);
        }
        return {g0, g1};
    }

    const std::complex<double> e = std::exp(-j * x);
    return {(1.0 - e) / (j * x), j * e / x + (e - 1.0) / (x * x)};
}

struct Transition {
    double time;
    bool rising;
};

std::vector<Transition> merge(const std::vector<double>& rises, const std::vector<double>& falls)
{
    std::vector<Transition> edges;
    for (double t : rises)
        edges.push_back({t, true});
    for (double t : falls)
        edges.push_back({t, false});
    std::sort(edges.begin(), edges.end(),
              [](const Transition& a, const Transition& b) { return a.time < b.time; });

    for (std::size_t i = 1; i < edges.size(); ++i)
        if (edges[i].rising == edges[i - 1].rising)
            throw MeasureError(std::string("two ") + (edges[i].rising ? "rising" : "falling") +
                               " edges in a row at " + text(edges[i - 1].time) + " and " +
                               text(edges[i].time) + " s");
    return edges;
}

}  // namespace

Trace read_trace(const std::string& path, const std::string& signal)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot open");

    // header
    std::string line;
    if (!std::getline(in, line))
        throw InputError(at(path, 1) + "empty file, no column names");
    const std::vector<std::string> names = split(line);
    if (names.empty() || names.front() != "time")
        throw InputError(at(path, 1) +
                         "first column is not time (write with wr_singlescale and wr_vecnames)");
    std::size_t column = names.size();
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (names[i] != signal)
            continue;
        if (column != names.size())
            throw InputError(at(path, 1) + "column " + signal + " appears twice");
        column = i;
    }
    if (column == names.size())
        throw InputError(at(path, 1) + "no column " + signal);

    // samples
    Trace trace{path, signal, {}, {}};
    std::vector<double> row(names.size());
    std::size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        const std::vector<std::string> fields = split(line);
        if (fields.size() != names.size())
            throw InputError(at(path, number) + std::to_string(fields.size()) +
                             " fields where the header has " + std::to_string(names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse(fields[i], row[i]))
                throw InputError(at(path, number) + "field " + std::to_string(i + 1) + " (" +
                                 fields[i] + ") is not a finite number");
        if (!trace.time.empty() && row[0] <= trace.time.back())
            throw InputError(at(path, number) + "time " + fields[0] + " does not increase");
        trace.time.push_back(row[0]);
        trace.value.push_back(row[column]);
    }
    if (in.bad())
        throw InputError(at(path, number) + "read error");
    if (trace.time.empty())
        throw InputError(at(path, 1) + "no samples after the header");
    return trace;
}

Window window(const Trace& trace, std::optional<double> from, std::optional<double> to)
{
    const double start = trace.time.front();
    const double end = trace.time.back();
    Window span{from.value_or(start), to.value_or(end)};

    // bounds printed with fewer digits than the trace may miss its ends by a hair
    const double slack = 1e-6 * (end - start);
    if (span.from < start - slack || span.to > end + slack)
        throw MeasureError("window " + text(span.from) + " to " + text(span.to) +
                           " s reaches outside the trace, which runs from " + text(start) +
                           " to " + text(end) + " s");
    span.from = std::max(span.from, start);
    span.to = std::min(span.to, end);
    if (!(span.from < span.to))
        throw MeasureError("empty window " + text(span.from) + " to " + text(span.to) + " s");
    return span;
}

double value_at(const Trace& trace, double t)
{
    const auto& x = trace.time;
    const auto& y = trace.value;
    if (t <= x.front())
        return y.front();
    if (t >= x.back())
        return y.back();
    const std::size_t k = std::upper_bound(x.begin(), x.end(), t) - x.begin();
    const double u = (t - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + u * (y[k] - y[k - 1]);
}

Trace slice(const Trace& trace, Window span)
{
    Trace part{trace.file, trace.signal, {span.from}, {value_at(trace, span.from)}};
    const auto first = std::upper_bound(trace.time.begin(), trace.time.end(), span.from);
    for (auto it = first; it != trace.time.end() && *it < span.to; ++it) {
        part.time.push_back(*it);
        part.value.push_back(trace.value[it - trace.time.begin()]);
    }
    part.time.push_back(span.to);
    part.value.push_back(value_at(trace, span.to));
    return part;
}

std::vector<double> crossings(const Trace& trace, double level, Edge edge)
{
    const auto& t = trace.time;
    const auto& v = trace.value;
    std::vector<double> times;

    // samples sitting on the level keep the previous side, so a touch is no edge
    int state = 0;
    std::size_t last = 0;
    for (std::size_t i = 0; i < v.size(); ++i) {
        const int side = v[i] > level ? 1 : v[i] < level ? -1 : 0;
        if (side == 0)
            continue;
        if (state != 0 && side != state && (side > 0) == (edge == Edge::rise)) {
            if (i == last + 1)
                times.push_back(t[last] + (level - v[last]) * (t[i] - t[last]) / (v[i] - v[last]));
            else
                times.push_back(t[last + 1]);
        }
        state = side;
        last = i;
    }
    return times;
}

std::vector<double> within(const std::vector<double>& times, Window span)
{
    std::vector<double> inside;
    for (double t : times)
        if (t >= span.from && t <= span.to)
            inside.push_back(t);
    return inside;
}

Frequency frequency(const std::vector<double>& rises)
{
    const std::size_t n = rises.size();
    if (n < 3)
        throw MeasureError("need at least 3 rising edges, found " + std::to_string(n));

    double shortest = std::numeric_limits<double>::infinity();
    double longest = -shortest;
    for (std::size_t i = 1; i < n; ++i) {
        shortest = std::min(shortest, rises[i] - rises[i - 1]);
        longest = std::max(longest, rises[i] - rises[i - 1]);
    }

    const double freq = double(n - 1) / (rises.back() - rises.front());
    return {freq, 1.0 / freq, longest - shortest, n};
}

std::vector<PhaseError> phase_errors(const std::vector<double>& ref_rises,
                                     const std::vector<double>& fb_rises)
{
    const auto& fb = fb_rises;
    std::vector<PhaseError> errors;

    // an fb edge on one side only is taken when it is nearer than half the fb
    // period next to it, since the missing edge could not then be nearer
    for (double t : ref_rises) {
        const std::size_t k = std::lower_bound(fb.begin(), fb.end(), t) - fb.begin();
        const bool before = k > 0;
        const bool after = k < fb.size();
        double error = 0.0;
        if (before && after)
            error = fb[k] - t < t - fb[k - 1] ? fb[k] - t : fb[k - 1] - t;
        else if (after && k + 1 < fb.size() && fb[k] - t < 0.5 * (fb[k + 1] - fb[k]))
            error = fb[k] - t;
        else if (before && k >= 2 && t - fb[k - 1] < 0.5 * (fb[k - 1] - fb[k - 2]))
            error = fb[k - 1] - t;
        else
            continue;
        errors.push_back({t, error});
    }
    return errors;
}

Phase phase_summary(const std::vector<PhaseError>& errors)
{
    if (errors.empty())
        throw MeasureError("no reference edge in the window has a feedback edge to compare");

    Phase phase{errors.front().error, errors.back().error, 0.0, 0.0, errors.size()};
    double sum = 0.0;
    for (const auto& e : errors) {
        sum += e.error;
        if (std::abs(e.error) > std::abs(phase.max_abs_s))
            phase.max_abs_s = e.error;
    }
    phase.mean_s = sum / double(errors.size());
    return phase;
}

double integral(const Trace& part)
{
    double sum = 0.0;
    for (std::size_t i = 1; i < part.time.size(); ++i)
        sum += 0.5 * (part.value[i - 1] + part.value[i]) * (part.time[i] - part.time[i - 1]);
    return sum;
}

double mean(const Trace& trace, Window span)
{
    return integral(slice(trace, span)) / (span.to - span.from);
}

double fundamental(const Trace& part, double period)
{
    const double omega = 2.0 * pi / period;
    const double start = part.time.front();
    const double length = part.time.back() - start;

    // exact integral of v(t) exp(-j omega t) over each linear segment
    std::complex<double> sum = 0.0;
    for (std::size_t i = 1; i < part.time.size(); ++i) {
        const double h = part.time[i] - part.time[i - 1];
        const auto [g0, g1] = moments(omega * h);
        const std::complex<double> rotation = std::polar(1.0, -omega * (part.time[i - 1] - start));
        sum += h * rotation * (part.value[i - 1] * (g0 - g1) + part.value[i] * g1);
    }
    return 2.0 * std::abs(sum) / length;
}

Ripple ripple(const Trace& trace, double period, Window span)
{
    const double length = span.to - span.from;
    const double count = std::floor(length / period + 1e-6);
    if (count < 1.0)
        throw MeasureError("period " + text(period) + " s is longer than the window of " +
                           text(length) + " s");
    if (count > 1e9)
        throw MeasureError("period " + text(period) + " s is too short for the window of " +
                           text(length) + " s");
    const auto periods = static_cast<std::size_t>(count);

    const Window whole{std::max(span.from, span.to - double(periods) * period), span.to};
    const Trace part = slice(trace, whole);
    const auto [low, high] = std::minmax_element(part.value.begin(), part.value.end());
    return {*high - *low, integral(part) / (whole.to - whole.from), fundamental(part, period),
            periods, whole};
}

double spur_dbc(double amplitude, double fref, double kvco)
{
    if (!(amplitude > 0.0))
        throw MeasureError("ripple has no component at the reference frequency");
    return 20.0 * std::log10(kvco * amplitude / (2.0 * fref));
}

Duty duty_cycles(const std::vector<double>& rises, const std::vector<double>& falls)
{
    const auto edges = merge(rises, falls);
    std::vector<double> duties;
    for (std::size_t i = 0; i + 2 < edges.size(); ++i)
        if (edges[i].rising)
            duties.push_back(100.0 * (edges[i + 1].time - edges[i].time) /
                             (edges[i + 2].time - edges[i].time));
    if (duties.empty())
        throw MeasureError("no whole cycle (rise, fall, rise) in the window");

    double sum = 0.0;
    for (double d : duties)
        sum += d;
    const auto [low, high] = std::minmax_element(duties.begin(), duties.end());
    return {sum / double(duties.size()), *low, *high, duties.size()};
}

Pulses pulses(const std::vector<double>& rises, const std::vector<double>& falls, double period)
{
    const auto edges = merge(rises, falls);
    std::vector<double> high, low;
    for (std::size_t i = 0; i + 1 < edges.size(); ++i)
        (edges[i].rising ? high : low).push_back(edges[i + 1].time - edges[i].time);
    if (high.empty())
        throw MeasureError("no complete high pulse in the window");

    Pulses result{high.size(), low.size(), 100.0 * *std::min_element(high.begin(), high.end()) / period,
                  std::nullopt};
    if (!low.empty())
        result.min_low_pct = 100.0 * *std::min_element(low.begin(), low.end()) / period;
    return result;
}

Follows follows(const Trace& flag, const Trace& control, double level, double settle, bool inverse)
{
    const auto edges = merge(crossings(control, level, Edge::rise), crossings(control, level, Edge::fall));
    std::vector<double> bounds{control.time.front()};
    for (const auto& edge : edges)
        bounds.push_back(edge.time);
    bounds.push_back(control.time.back());
    bool high = edges.empty() ? value_at(control, bounds.front()) > level : !edges.front().rising;

    Follows result{0, 0, 0};
    for (std::size_t i = 0; i + 1 < bounds.size(); ++i, high = !high) {
        const double from = bounds[i] + settle;
        const double to = bounds[i + 1];
        if (from >= to) {
            ++result.short_intervals;
            continue;
        }
        const bool want = high != inverse;
        const auto wrong = [&](double v) { return want ? !(v > level) : !(v < level); };
        bool missed = wrong(value_at(flag, from));
        for (auto k = std::upper_bound(flag.time.begin(), flag.time.end(), from) - flag.time.begin();
             k < std::ptrdiff_t(flag.time.size()) && flag.time[k] < to && !missed; ++k)
            missed = wrong(flag.value[k]);
        ++result.intervals;
        result.misses += missed;
    }
    if (result.intervals == 0)
        throw MeasureError("no interval of the control is longer than the settling time " + text(settle) + " s");
    return result;
}

}  // namespace meas
