#include "meas.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;
const std::string binary = "build/bin/meas";
const std::string cases = "tests/cases/";
const std::string stderr_path = "build/meas_test.stderr";

std::string text(double number)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", number);
    return buffer;
}

struct Test {
    std::string problem;

    void fail(const std::string& what)
    {
        if (problem.empty())
            problem = what;
    }

    void near(const std::string& what, double got, double want, double tolerance)
    {
        if (!(std::abs(got - want) <= tolerance))
            fail(what + " = " + text(got) + ", expected " + text(want));
    }

    void relative(const std::string& what, double got, double want, double tolerance)
    {
        near(what, got, want, tolerance * std::abs(want));
    }

    void equal(const std::string& what, std::size_t got, std::size_t want)
    {
        if (got != want)
            fail(what + " = " + std::to_string(got) + ", expected " + std::to_string(want));
    }

    void truth(const std::string& what, bool ok)
    {
        if (!ok)
            fail(what);
    }

    template <class Error>
    void throws(const std::string& what, const std::function<void()>& body)
    {
        try {
            body();
        } catch (const Error&) {
            return;
        } catch (const std::exception& error) {
            fail(what + " threw the wrong error: " + error.what());
            return;
        }
        fail(what + " did not throw");
    }
};

int passed = 0;
int failed = 0;

void run(const std::string& name, const std::function<void(Test&)>& body)
{
    Test test;
    try {
        body(test);
    } catch (const std::exception& error) {
        test.fail(std::string("threw ") + error.what());
    }
    if (test.problem.empty()) {
        ++passed;
        std::printf("pass  %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL  %s: %s\n", name.c_str(), test.problem.c_str());
    }
}

// trace builders
Trace points(const std::vector<std::pair<double, double>>& corners)
{
    Trace trace{"memory", "v", {}, {}};
    for (const auto& [t, v] : corners) {
        trace.time.push_back(t);
        trace.value.push_back(v);
    }
    return trace;
}

Trace square(const std::vector<double>& rises, const std::vector<double>& falls)
{
    std::vector<std::pair<double, bool>> edges;
    for (double t : rises)
        edges.push_back({t, true});
    for (double t : falls)
        edges.push_back({t, false});
    std::sort(edges.begin(), edges.end());

    const double ramp = 0.05 * ns;
    double level = edges.front().second ? 0.0 : 1.2;
    std::vector<std::pair<double, double>> corners{{edges.front().first - ns, level}};
    for (const auto& [t, rising] : edges) {
        corners.push_back({t - ramp, level});
        level = rising ? 1.2 : 0.0;
        corners.push_back({t + ramp, level});
    }
    corners.push_back({edges.back().first + ns, level});
    return points(corners);
}

Trace uneven(const std::function<double(double)>& f, double start, double end, double step)
{
    Trace trace{"memory", "v", {}, {}};
    std::uint32_t seed = 12345;
    for (double t = start; t < end;) {
        trace.time.push_back(t);
        trace.value.push_back(f(t));
        seed = seed * 1664525u + 1013904223u;
        t += step * (0.5 + (seed >> 8) / double(1u << 24));
    }
    trace.time.push_back(end);
    trace.value.push_back(f(end));
    return trace;
}

Window whole(const Trace& trace)
{
    return window(trace, std::nullopt, std::nullopt);
}

// command line
struct Result {
    int status;
    std::string out;
    std::string err;
};

Result cli(const std::string& arguments)
{
    Result result{-1, "", ""};
    const std::string command = binary + " " + arguments + " 2>" + stderr_path;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        result.out.append(buffer, count);
    const int raw = pclose(pipe);
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;

    std::ifstream err(stderr_path);
    std::stringstream text;
    text << err.rdbuf();
    result.err = text.str();
    return result;
}

double value(Test& test, const Result& result, const std::string& name)
{
    std::istringstream lines(result.out);
    std::string line;
    const std::string key = name + " = ";
    while (std::getline(lines, line))
        if (line.rfind(key, 0) == 0)
            return std::stod(line.substr(key.size()));
    test.fail("no " + name + " in output (status " + std::to_string(result.status) + ")");
    return std::nan("");
}

std::vector<double> numbers(const std::string& text)
{
    std::istringstream in(text);
    std::vector<double> list;
    double number;
    while (in >> number)
        list.push_back(number);
    return list;
}

void status(Test& test, const std::string& arguments, int want, const std::string& message = "")
{
    const Result result = cli(arguments);
    if (result.status != want)
        test.fail(arguments + ": status " + std::to_string(result.status) + ", expected " +
                  std::to_string(want));
    if (result.err.find(message) == std::string::npos)
        test.fail(arguments + ": stderr lacks '" + message + "': " + result.err);
}

}  // namespace

int main()
{
    // crossings
    run("crossing interpolated on a ramp", [](Test& t) {
        const Trace ramp = points({{0, 0}, {ns, 1.2}});
        const auto rises = crossings(ramp, 0.3, Edge::rise);
        t.equal("rises", rises.size(), 1);
        if (rises.size() == 1)
            t.near("t", rises[0], 0.25 * ns, 1e-21);
        t.equal("falls", crossings(ramp, 0.3, Edge::fall).size(), 0);
    });

    run("crossing on a sample, touch is no edge", [](Test& t) {
        const auto through = crossings(points({{0, 0}, {ns, 0.6}, {2 * ns, 1.2}}), 0.6, Edge::rise);
        t.equal("rises through", through.size(), 1);
        if (through.size() == 1)
            t.near("t", through[0], ns, 1e-21);
        const Trace touch = points({{0, 0}, {ns, 0.6}, {2 * ns, 0}});
        t.equal("rises on touch", crossings(touch, 0.6, Edge::rise).size(), 0);
        t.equal("falls on touch", crossings(touch, 0.6, Edge::fall).size(), 0);
    });

    run("rise and fall are told apart", [](Test& t) {
        const Trace pulse = square({ns}, {3 * ns});
        const auto rises = crossings(pulse, 0.6, Edge::rise);
        const auto falls = crossings(pulse, 0.6, Edge::fall);
        t.truth("one edge each", rises.size() == 1 && falls.size() == 1);
        if (rises.size() == 1 && falls.size() == 1) {
            t.near("rise", rises[0], ns, 1e-18);
            t.near("fall", falls[0], 3 * ns, 1e-18);
        }
    });

    // frequency
    run("frequency and period jitter", [](Test& t) {
        const Trace clock = square({0, 1 * ns, 2.1 * ns, 2.9 * ns, 4 * ns},
                                   {0.5 * ns, 1.5 * ns, 2.5 * ns, 3.5 * ns, 4.5 * ns});
        const Frequency f = frequency(crossings(clock, 0.6, Edge::rise));
        t.relative("freq_hz", f.freq_hz, 1e9, 1e-9);
        t.relative("period_s", f.period_s, 1e-9, 1e-9);
        t.relative("period_jitter_pp_s", f.jitter_pp_s, 0.3 * ns, 1e-6);
        t.equal("edges", f.edges, 5);
    });

    run("frequency window", [](Test& t) {
        const Trace clock = square({0, 1 * ns, 2 * ns, 4 * ns, 6 * ns},
                                   {0.5 * ns, 1.5 * ns, 3 * ns, 5 * ns, 7 * ns});
        const Window span = window(clock, 1.5 * ns, 6.5 * ns);
        const Frequency f = frequency(within(crossings(clock, 0.6, Edge::rise), span));
        t.relative("freq_hz", f.freq_hz, 0.5e9, 1e-9);
        t.equal("edges", f.edges, 3);
    });

    run("frequency needs 3 rising edges", [](Test& t) {
        t.throws<MeasureError>("2 edges", [] { frequency({0, ns}); });
    });

    // phase
    run("phase, feedback late is positive", [](Test& t) {
        const Phase p = phase_summary(phase_errors({10 * ns, 20 * ns, 30 * ns},
                                                   {10.2 * ns, 20.2 * ns, 30.2 * ns}));
        t.near("phase_mean_s", p.mean_s, 0.2 * ns, 1e-18);
        t.near("phase_max_abs_s", p.max_abs_s, 0.2 * ns, 1e-18);
    });

    run("phase, feedback early is negative", [](Test& t) {
        const Phase p = phase_summary(phase_errors({10 * ns, 20 * ns, 30 * ns},
                                                   {9.7 * ns, 19.7 * ns, 29.7 * ns}));
        t.near("phase_mean_s", p.mean_s, -0.3 * ns, 1e-18);
        t.near("phase_max_abs_s", p.max_abs_s, -0.3 * ns, 1e-18);
    });

    run("phase, largest error first", [](Test& t) {
        const Phase p = phase_summary(phase_errors({10 * ns, 20 * ns, 30 * ns},
                                                   {10.4 * ns, 20.1 * ns, 29.8 * ns}));
        t.near("phase_first_s", p.first_s, 0.4 * ns, 1e-18);
        t.near("phase_last_s", p.last_s, -0.2 * ns, 1e-18);
        t.near("phase_mean_s", p.mean_s, 0.1 * ns, 1e-18);
        t.near("phase_max_abs_s", p.max_abs_s, 0.4 * ns, 1e-18);
    });

    run("phase, largest error last", [](Test& t) {
        const Phase p = phase_summary(phase_errors({10 * ns, 20 * ns, 30 * ns},
                                                   {10.1 * ns, 19.8 * ns, 29.6 * ns}));
        t.near("phase_first_s", p.first_s, 0.1 * ns, 1e-18);
        t.near("phase_max_abs_s", p.max_abs_s, -0.4 * ns, 1e-18);
        t.equal("edges", p.edges, 3);
    });

    run("phase at the trace ends", [](Test& t) {
        const auto errors = phase_errors({10 * ns, 20 * ns, 30 * ns, 40 * ns},
                                         {10.1 * ns, 20.1 * ns, 30.1 * ns});
        t.equal("edges", errors.size(), 3);
        if (!errors.empty())
            t.near("first", errors.front().error, 0.1 * ns, 1e-18);
        t.throws<MeasureError>("lone far edge", [] { phase_summary(phase_errors({40 * ns}, {10 * ns})); });
    });

    // integrals
    run("mean is exact on an uneven grid", [](Test& t) {
        const Trace triangle = points({{0, 0}, {0.3, 0.3}, {1, 1}, {1.2, 0.9}, {2.9, 0.05}, {3, 0}});
        t.near("whole", mean(triangle, whole(triangle)), 0.5, 1e-15);
        t.near("window", mean(triangle, window(triangle, 0.5, 2.0)), 0.75, 1e-15);
    });

    run("fundamental of an unevenly sampled sine", [](Test& t) {
        const double period = 20 * ns;
        const double omega = 2 * pi / period;
        const Trace vctl = uneven([&](double x) {
            return 0.5 + 0.01 * std::sin(omega * x + 0.3) + 0.004 * std::cos(2 * omega * x + 1);
        }, 0, 3.3 * period, period / 2000);
        const Ripple r = ripple(vctl, period, whole(vctl));
        t.near("ripple_fund_v", r.fund_v, 0.01, 1e-7);
        t.near("ripple_mean_v", r.mean_v, 0.5, 1e-8);
        t.equal("periods", r.periods, 3);
    });

    run("fundamental is exact for a coarse triangle", [](Test& t) {
        const Trace triangle = points({{0, 0}, {1, 1}, {2, 0}, {3, -1}, {4, 0}, {5, 1}, {6, 0}, {7, -1}, {8, 0}});
        const Ripple r = ripple(triangle, 4, whole(triangle));
        t.near("ripple_fund_v", r.fund_v, 8 / (pi * pi), 1e-12);
        t.near("ripple_pp_v", r.pp_v, 2, 0);
    });

    run("ripple window ends at the window end", [](Test& t) {
        const double period = 20 * ns;
        const double omega = 2 * pi / period;
        const Trace vctl = uneven([&](double x) {
            return (x < 0.5 * period ? 0.03 : 0.01) * std::sin(omega * x);
        }, 0, 5.5 * period, period / 1000);
        const Ripple r = ripple(vctl, period, whole(vctl));
        t.equal("periods", r.periods, 5);
        t.near("from", r.span.from, 0.5 * period, 1e-15);
        t.near("ripple_fund_v", r.fund_v, 0.01, 1e-7);
        t.near("ripple_pp_v", r.pp_v, 0.02, 1e-6);
    });

    run("ripple period longer than the window", [](Test& t) {
        const Trace flat = points({{0, 0.5}, {10 * ns, 0.5}});
        t.throws<MeasureError>("period 20 ns", [&] { ripple(flat, 20 * ns, whole(flat)); });
    });

    run("spur from ripple and kvco", [](Test& t) {
        t.near("spur_dbc", spur_dbc(0.7e-3, 50e6, 1.4e9), 20 * std::log10(0.0098), 1e-9);
        t.throws<MeasureError>("zero ripple", [] { spur_dbc(0, 50e6, 1.4e9); });
    });

    // duty and pulses
    run("duty, short cycle first", [](Test& t) {
        const Duty d = duty_cycles({0, 10, 20}, {4, 16});
        t.near("duty_pct", d.mean_pct, 50, 1e-12);
        t.near("duty_min_pct", d.min_pct, 40, 1e-12);
        t.near("duty_max_pct", d.max_pct, 60, 1e-12);
        t.equal("cycles", d.cycles, 2);
    });

    run("duty, short cycle last", [](Test& t) {
        const Duty d = duty_cycles(crossings(square({0, 10 * ns, 20 * ns}, {6 * ns, 13 * ns}), 0.6, Edge::rise),
                                   crossings(square({0, 10 * ns, 20 * ns}, {6 * ns, 13 * ns}), 0.6, Edge::fall));
        t.near("duty_pct", d.mean_pct, 45, 1e-9);
        t.near("duty_min_pct", d.min_pct, 30, 1e-9);
        t.near("duty_max_pct", d.max_pct, 60, 1e-9);
    });

    run("duty needs a whole cycle", [](Test& t) {
        t.throws<MeasureError>("one pulse", [] { duty_cycles({0}, {5}); });
        t.throws<MeasureError>("two rises in a row", [] { duty_cycles({0, 5, 10}, {7}); });
    });

    run("pulses, shortest pulse first, shortest gap last", [](Test& t) {
        const Pulses p = pulses({0, 10, 20}, {3, 15, 25}, 10);
        t.equal("pulses", p.pulses, 3);
        t.equal("gaps", p.gaps, 2);
        t.near("min_pulse_pct", p.min_pulse_pct, 30, 1e-12);
        t.truth("min_low_pct present", p.min_low_pct.has_value());
        t.near("min_low_pct", p.min_low_pct.value_or(0), 50, 1e-12);
    });

    run("pulses, shortest pulse last, shortest gap first", [](Test& t) {
        const Pulses p = pulses({0, 7, 20}, {5, 15, 23}, 10);
        t.near("min_pulse_pct", p.min_pulse_pct, 30, 1e-12);
        t.near("min_low_pct", p.min_low_pct.value_or(0), 20, 1e-12);
    });

    run("pulses without a gap or a pulse", [](Test& t) {
        const Pulses p = pulses({0}, {5}, 10);
        t.equal("pulses", p.pulses, 1);
        t.truth("min_low_pct absent", !p.min_low_pct);
        t.throws<MeasureError>("low pulse only", [] { pulses({5}, {0}, 10); });
    });

    // square steps from 0 to span ns; closed reports the inverse of enable 2 ns late
    const auto steps = [](const std::vector<double>& edges, bool start_high, double span) {
        std::vector<std::pair<double, double>> corners{{0, start_high ? 1.2 : 0.0}};
        bool high = start_high;
        for (double edge : edges) {
            corners.push_back({(edge - 0.05) * ns, high ? 1.2 : 0.0});
            high = !high;
            corners.push_back({(edge + 0.05) * ns, high ? 1.2 : 0.0});
        }
        corners.push_back({span * ns, high ? 1.2 : 0.0});
        return points(corners);
    };
    const Trace enable = steps({10, 20, 30}, false, 40);
    const Trace closed = steps({12, 22, 32}, true, 40);

    run("follows, inverse flag settled inside the window", [&](Test& t) {
        const Follows f = follows(closed, enable, 0.6, 3 * ns, true);
        t.equal("intervals", f.intervals, 4);
        t.equal("misses", f.misses, 0);
        t.equal("short_intervals", f.short_intervals, 0);
    });

    run("follows, flag later than the settling time", [&](Test& t) {
        t.equal("misses", follows(closed, enable, 0.6, 1 * ns, true).misses, 3);
    });

    run("follows, flag of the wrong sense", [&](Test& t) {
        t.equal("misses", follows(closed, enable, 0.6, 3 * ns, false).misses, 4);
        t.equal("same sense", follows(enable, enable, 0.6, 3 * ns, false).misses, 0);
    });

    run("follows, flag stuck low and stuck high", [&](Test& t) {
        const Trace low = points({{0, 0.0}, {40 * ns, 0.0}});
        const Trace high = points({{0, 1.2}, {40 * ns, 1.2}});
        t.equal("low misses", follows(low, enable, 0.6, 3 * ns, true).misses, 2);
        t.equal("high misses", follows(high, enable, 0.6, 3 * ns, true).misses, 2);
    });

    run("follows, one wrong sample inside a window", [&](Test& t) {
        Trace spike = closed;
        const auto k = std::upper_bound(spike.time.begin(), spike.time.end(), 16 * ns) - spike.time.begin();
        spike.time.insert(spike.time.begin() + k, 16 * ns);
        spike.value.insert(spike.value.begin() + k, 1.2);
        t.equal("misses", follows(spike, enable, 0.6, 3 * ns, true).misses, 1);
    });

    run("follows, short intervals are counted and not judged", [&](Test& t) {
        const Follows f = follows(closed, enable, 0.6, 9.5 * ns, true);
        t.equal("intervals", f.intervals, 4);
        const Trace blip = steps({10, 20, 21, 30}, false, 40);
        const Follows b = follows(closed, blip, 0.6, 3 * ns, false);
        t.equal("blip intervals", b.intervals, 4);
        t.equal("blip short", b.short_intervals, 1);
        t.throws<MeasureError>("settling longer than every interval",
                               [&] { follows(closed, enable, 0.6, 11 * ns, true); });
    });

    // command line on tests/cases/clock.txt
    const std::string clock = cases + "clock.txt";

    run("cli edges, rise and fall", [&](Test& t) {
        const auto rises = numbers(cli("edges " + clock + " 'v(out)' --level 0.6").out);
        const auto falls = numbers(cli("edges " + clock + " 'v(out)' --level 0.6 --edge fall").out);
        const std::vector<double> want_rises{2, 12, 22, 32, 42};
        const std::vector<double> want_falls{7, 15, 27, 37.5, 47};
        t.equal("rises", rises.size(), 5);
        t.equal("falls", falls.size(), 5);
        for (std::size_t i = 0; i < 5 && i < rises.size() && i < falls.size(); ++i) {
            t.near("rise", rises[i], want_rises[i] * ns, 1e-18);
            t.near("fall", falls[i], want_falls[i] * ns, 1e-18);
        }
    });

    run("cli freq", [&](Test& t) {
        const Result r = cli("freq " + clock + " 'v(fb)' --level 0.6");
        t.relative("freq_hz", value(t, r, "freq_hz"), 4 / (40.1 * ns), 1e-9);
        t.relative("period_jitter_pp_s", value(t, r, "period_jitter_pp_s"), 1.0 * ns, 1e-6);
        t.near("edges", value(t, r, "edges"), 5, 0);
    });

    run("cli phase, both signs", [&](Test& t) {
        const Result late = cli("phase " + clock + " 'v(ref)' 'v(fb)' --level 0.6 --list");
        t.near("phase_first_s", value(t, late, "phase_first_s"), 0.2 * ns, 1e-18);
        t.near("phase_last_s", value(t, late, "phase_last_s"), 0.3 * ns, 1e-18);
        t.near("phase_mean_s", value(t, late, "phase_mean_s"), 0.06 * ns, 1e-18);
        t.near("phase_max_abs_s", value(t, late, "phase_max_abs_s"), -0.4 * ns, 1e-18);
        t.near("edges", value(t, late, "edges"), 5, 0);
        t.equal("listed", std::count(late.out.begin(), late.out.end(), '\n'), 10);

        const Result early = cli("phase " + clock + " 'v(fb)' 'v(ref)' --level 0.6");
        t.near("swapped phase_first_s", value(t, early, "phase_first_s"), -0.2 * ns, 1e-18);
        t.near("swapped phase_max_abs_s", value(t, early, "phase_max_abs_s"), 0.4 * ns, 1e-18);
    });

    run("cli duty", [&](Test& t) {
        const Result r = cli("duty " + clock + " 'v(out)' --level 0.6");
        t.near("duty_pct", value(t, r, "duty_pct"), 46.25, 1e-6);
        t.near("duty_min_pct", value(t, r, "duty_min_pct"), 30, 1e-6);
        t.near("duty_max_pct", value(t, r, "duty_max_pct"), 55, 1e-6);
        t.near("cycles", value(t, r, "cycles"), 4, 0);
    });

    run("cli pulses", [&](Test& t) {
        const Result r = cli("pulses " + clock + " 'v(out)' --level 0.6 --period 1e-8");
        t.near("pulses", value(t, r, "pulses"), 5, 0);
        t.near("min_pulse_pct", value(t, r, "min_pulse_pct"), 30, 1e-6);
        t.near("min_low_pct", value(t, r, "min_low_pct"), 45, 1e-6);

        const Result last = cli("pulses " + clock + " 'v(out)' --level 0.6 --period 1e-8 --from 40e-9");
        t.near("gaps", value(t, last, "gaps"), 0, 0);
        t.truth("min_low_pct absent", last.out.find("min_low_pct") == std::string::npos);
    });

    // trapezoid of 5 ns between crossings with 0.1 ns ramps
    const double trapezoid = 4 / pi * 0.6 * std::sin(pi * 0.01) / (pi * 0.01);

    run("cli ripple", [&](Test& t) {
        const Result r = cli("ripple " + clock + " 'v(ref)' --period 1e-8 --from 1e-9 --to 41e-9");
        t.near("ripple_pp_v", value(t, r, "ripple_pp_v"), 1.2, 1e-9);
        t.near("ripple_mean_v", value(t, r, "ripple_mean_v"), 0.6, 1e-9);
        t.near("ripple_fund_v", value(t, r, "ripple_fund_v"), trapezoid, 1e-9);
        t.near("periods", value(t, r, "periods"), 4, 0);
    });

    run("cli spur", [&](Test& t) {
        const Result r = cli("spur " + clock + " 'v(ref)' --fref 1e8 --kvco 1e8");
        t.near("spur_dbc", value(t, r, "spur_dbc"), 20 * std::log10(trapezoid / 2), 1e-6);
    });

    run("cli mean", [&](Test& t) {
        t.near("mean", value(t, cli("mean " + clock + " 'v(out)'"), "mean"), 0.564, 1e-9);
    });

    run("cli follows", [&](Test& t) {
        const std::string gate = cases + "closed_flag.txt";
        const Result r = cli("follows " + gate + " 'v(closed)' 'v(en)' --level 0.6 --settle 3e-9 --inverse");
        t.near("intervals", value(t, r, "intervals"), 4, 0);
        t.near("misses", value(t, r, "misses"), 1, 0);
        t.near("short_intervals", value(t, r, "short_intervals"), 0, 0);
        const Result same = cli("follows " + gate + " 'v(closed)' 'v(en)' --level 0.6 --settle 3e-9");
        t.near("same sense misses", value(t, same, "misses"), 3, 0);
        status(t, "follows " + gate + " 'v(closed)' 'v(en)' --level 0.6 --settle 2e-8", 3, "settling time");
        status(t, "follows " + gate + " 'v(closed)' 'v(gate)' --level 0.6 --settle 3e-9", 2, "no column v(gate)");
        status(t, "follows " + gate + " 'v(closed)' --level 0.6 --settle 3e-9", 2, "signal name");
        status(t, "follows " + gate + " 'v(closed)' 'v(en)' --level 0.6", 2, "--settle");
    });

    // inputs that must fail
    run("cli unreadable inputs exit 2", [&](Test& t) {
        status(t, "mean " + cases + "absent.txt 'v(a)'", 2, "absent.txt");
        status(t, "mean " + clock + " 'v(nope)'", 2, "clock.txt:1:");
        status(t, "mean " + cases + "garbled.txt 'v(a)'", 2, "garbled.txt:3:");
        status(t, "mean " + cases + "ragged.txt 'v(a)'", 2, "ragged.txt:3:");
        status(t, "mean " + cases + "backwards.txt 'v(a)'", 2, "backwards.txt:4:");
        status(t, "mean " + cases + "nan.txt 'v(a)'", 2, "nan.txt:3:");
        status(t, "mean " + cases + "empty.txt 'v(a)'", 2, "empty.txt:1:");
        status(t, "mean " + cases + "unnamed.txt 'v(a)'", 2, "unnamed.txt:1:");
    });

    run("cli bad command lines exit 2", [&](Test& t) {
        status(t, "freq " + clock + " 'v(ref)'", 2, "--level");
        status(t, "freq " + clock + " 'v(ref)' --level 0.6x", 2, "--level");
        status(t, "edges " + clock + " 'v(ref)' --level 0.6 --edge up", 2, "--edge");
        status(t, "mean " + clock + " 'v(ref)' --period 1e-8", 2, "--period");
        status(t, "ripple " + clock + " 'v(ref)' --period -1e-8", 2, "--period");
    });

    run("cli impossible measurements exit 3", [&](Test& t) {
        status(t, "freq " + clock + " 'v(ref)' --level 0.6 --from 30e-9", 3, "3 rising edges");
        status(t, "edges " + clock + " 'v(ref)' --level 1.5", 3, "no rising edge");
        status(t, "mean " + clock + " 'v(ref)' --from 3e-8 --to 2e-8", 3, "empty window");
        status(t, "mean " + clock + " 'v(ref)' --to 60e-9", 3, "outside the trace");
        status(t, "ripple " + clock + " 'v(ref)' --period 1e-8 --from 45e-9", 3, "longer than the window");
        status(t, "duty " + clock + " 'v(out)' --level 0.6 --from 40e-9", 3, "whole cycle");
        status(t, "pulses " + clock + " 'v(out)' --level 0.6 --period 1e-8 --from 48e-9", 3, "high pulse");
        status(t, "phase " + clock + " 'v(ref)' 'v(fb)' --level 0.6 --from 48e-9", 3, "reference edge");
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
