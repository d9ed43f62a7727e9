#include "linear.hpp"
#include "runs.hpp"
#include "start.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

const std::string binary = "build/bin/enaclk_model";
const std::string cases = "tests/cases/";
const std::string stderr_path = "build/model_test.stderr";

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

    void truth(const std::string& what, bool ok)
    {
        if (!ok)
            fail(what);
    }

    void input_error(const std::string& what, const std::function<void()>& body, const std::string& message)
    {
        try {
            body();
        } catch (const InputError& error) {
            if (std::string(error.what()).find(message) == std::string::npos)
                fail(what + " failed for another reason: " + error.what());
            return;
        } catch (const std::exception& error) {
            fail(what + " threw the wrong error: " + error.what());
            return;
        }
        fail(what + " was accepted");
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
    std::stringstream content;
    content << err.rdbuf();
    result.err = content.str();
    return result;
}

double figure(const std::string& out, const std::string& name)
{
    std::istringstream lines(out);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(name + " = ", 0) == 0)
            return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

// second-order type-2 loop with C2 left out
struct SecondOrder {
    double natural;
    double damping;

    SecondOrder(double icp, double kvco, double n, double r1, double c1)
        : natural(std::sqrt(icp * std::abs(kvco) / (n * c1))), damping(0.5 * r1 * c1 * natural)
    {
    }

    double bandwidth() const
    {
        const double a = 1 + 2 * damping * damping;
        return natural * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * pi);
    }

    double peaking_db() const
    {
        const double z2 = damping * damping;
        const double x = (std::sqrt(1 + 8 * z2) - 1) / (4 * z2);
        return 10 * std::log10((1 + 4 * z2 * x) / ((1 - x) * (1 - x) + 4 * z2 * x));
    }
};

bool within(double got, double want, double tolerance) { return std::abs(got - want) <= tolerance * std::abs(want); }

Params with_leak(Params params, double current)
{
    params.leak = Table({0.0, params.vdd}, {current, current});
    return params;
}

std::string file_text(const std::string& path)
{
    std::ifstream in(path);
    std::stringstream content;
    content << in.rdbuf();
    return content.str();
}

// fb rising edges after vctl is stepped from 0.43 V to target at t = 0 through a mid preset of 0.1 ps,
// and the ring's frequency at sample
std::vector<double> stepped_edges(Params params, double lag, double target, double stop, double sample = 0,
                                  double* frequency = nullptr)
{
    params.ring_lag = lag;
    params.precharge_mid = target;
    params.precharge_tau = 0.1e-12;
    Loop loop(params, 0.43, 0.43);
    Controls controls;
    controls.band = 7;
    controls.mid = true;
    loop.apply(controls);

    // the step inside a segment of its own, since Simpson's rule across it would misplace the phase
    loop.run_to(1e-12);
    std::vector<double> rises;
    if (frequency) {
        loop.run_to(sample);
        *frequency = loop.frequency();
    }
    loop.run_to(stop, [&](const FbEdge& edge) {
        if (edge.rising)
            rises.push_back(edge.time);
    });
    return rises;
}

// charge on the filter, C1 vint + C2 vctl
double charge(const Params& params, const Loop& loop) { return params.c1 * loop.vint() + params.c2 * loop.vctl(); }

}

int main()
{
    const Params linear = read_params(cases + "model_linear.txt");
    const Params dev = read_params(cases + "model_dev.txt");

    // parameter reader
    run("reader takes the linear case", [&](Test& t) {
        t.near("r1", linear.r1, 20e3, 0);
        t.near("c2", linear.c2, 0.04e-12, 0);
        t.near("window fast end", linear.window_fast, 0.25, 0);
        t.relative("band 0 at the fast end", linear.ring[0](0.25), 1600e6, 1e-12);
        t.relative("band 15 at the slow end", linear.ring[15](0.75), 200e6, 1e-12);
        t.relative("slope between points", linear.ring[7].slope(0.4321), -1e9, 1e-9);
        t.relative("icp", linear.icp(0.5), 4e-6, 1e-12);
        t.truth("one noise source", linear.noise.size() == 1 && linear.noise[0].kind == NoiseKind::series);
    });

    run("reader refuses a missing, unknown or garbled record", [&](Test& t) {
        t.input_error("missing r1", [] { read_params(cases + "model_missing.txt"); }, "no r1 record");
        t.input_error("unknown record", [] { read_params(cases + "model_unknown.txt"); }, "unknown record ripple");
        t.input_error("garbled number", [] { read_params(cases + "model_garbled.txt"); }, "not a finite number");
        t.input_error("absent file", [] { read_params(cases + "model_absent.txt"); }, "cannot open");
        t.input_error("a file of one record", [] { parse_params("corner x\n", "memory"); }, "no window record");
    });

    run("reader refuses a curve that speeds up as vctl rises", [&](Test& t) {
        std::ifstream in(cases + "model_linear.txt");
        std::stringstream content;
        content << in.rdbuf();
        std::string flipped = content.str();
        const std::string point = "curve 3 0.50 1.170000e+09";
        const std::size_t at = flipped.find(point);
        t.truth("point present", at != std::string::npos);
        if (at != std::string::npos)
            flipped.replace(at, point.size(), "curve 3 0.50 1.600000e+09");
        t.input_error("rising curve", [&] { parse_params(flipped, "memory"); }, "does not slow");
    });

    run("reader takes one band's curve for the step response only", [&](Test& t) {
        std::ifstream in(cases + "model_linear.txt");
        std::string line, text;
        while (std::getline(in, line))
            if (line.rfind("curve ", 0) != 0 || line.rfind("curve 3 ", 0) == 0)
                text += line + "\n";
        const Params one = parse_params(text, "memory", 3);
        t.relative("band 3 kept", one.ring[3](0.50), 1.17e9, 1e-9);
        t.input_error("every band for the figures", [&] { parse_params(text, "memory"); }, "curve of band 0 has 0 points");
        t.input_error("the asked band missing", [&] { parse_params(text, "memory", 4); }, "curve of band 4 has 0 points");
    });

    run("a band known by its ends alone is read, but judged at no lock point", [&](Test& t) {
        std::ifstream in(cases + "model_linear.txt");
        std::string line, text;
        while (std::getline(in, line)) {
            std::istringstream words(line);
            std::string record, band, vctl;
            words >> record >> band >> vctl;
            if (record != "curve" || vctl == "0.25" || vctl == "0.75")
                text += line + "\n";
        }
        const Params ends = parse_params(text, "memory");
        t.relative("band 15 at the slow end", ends.ring[15](0.75), 200e6, 1e-12);
        t.input_error("lock point on an end-only band", [&] { lock_points(ends); }, "a lock point needs 5");
    });

    run("reader takes the ring's lag and the pump's tail, both absent unless given", [&](Test& t) {
        t.truth("no lag or tail in the linear case", linear.ring_lag == 0 && linear.tail_share == 0);
        const std::string base = file_text(cases + "model_linear.txt");
        const Params delayed = parse_params(base + "ring_lag 3e-9\npump_tail 0.08 5e-9\n", "memory");
        t.near("lag", delayed.ring_lag, 3e-9, 0);
        t.near("share", delayed.tail_share, 0.08, 0);
        t.near("tail", delayed.tail_tau, 5e-9, 0);
        t.input_error("lag twice", [&] { parse_params(base + "ring_lag 3e-9\nring_lag 3e-9\n", "memory"); }, "given twice");
        t.input_error("tail twice", [&] { parse_params(base + "pump_tail 0.1 1e-9\npump_tail 0.1 1e-9\n", "memory"); },
                      "given twice");
        t.input_error("negative lag", [&] { parse_params(base + "ring_lag -1e-9\n", "memory"); }, "cannot be negative");
        t.input_error("whole share", [&] { parse_params(base + "pump_tail 1 1e-9\n", "memory"); }, "below 1");
        t.input_error("tail of no length", [&] { parse_params(base + "pump_tail 0.1 0\n", "memory"); },
                      "positive time constant");
        t.input_error("tail with one field", [&] { parse_params(base + "pump_tail 0.1\n", "memory"); }, "takes 2 value(s)");
        t.input_error("garbled lag", [&] { parse_params(base + "ring_lag 3ns\n", "memory"); }, "not a finite number");
    });

    run("reader refuses ring noise without the frequency it was taken at", [&](Test& t) {
        std::ifstream in(cases + "model_dev.txt");
        std::string line, text;
        while (std::getline(in, line))
            if (line.rfind("noise_ring", 0) != 0)
                text += line + "\n";
        t.input_error("no noise_ring", [&] { parse_params(text, "memory"); }, "needs the noise_ring record");
    });

    // linear loop against the closed form
    run("bandwidth and peaking of a second-order loop", [&](Test& t) {
        const SearchResult search = lock_points(linear);
        t.truth("every N has a lock point", search.unreachable.empty() && search.points.size() >= 6);
        for (const LockPoint& point : search.points) {
            const std::string where = "band " + std::to_string(point.band) + " N " + std::to_string(point.n);
            t.relative(where + " kvco", point.kvco, -1e9, 1e-9);
            const LinearLoop loop(linear, point);
            const SecondOrder closed(4e-6, 1e9, point.n, 20e3, 40e-12);
            t.relative(where + " bandwidth", loop.bandwidth(), closed.bandwidth(), 0.03);
            t.near(where + " peaking", loop.peaking_db(), closed.peaking_db(), 0.05);
        }
    });

    run("a factor of 2 in Icp fails the closed form", [&](Test& t) {
        const LockPoint point = lock_points(linear).points.front();
        const SecondOrder closed(4e-6, 1e9, point.n, 20e3, 40e-12);
        const LinearLoop doubled(8e-6, point.kvco, point.n, 20e3, 40e-12, 0.04e-12);
        const LinearLoop halved(2e-6, point.kvco, point.n, 20e3, 40e-12, 0.04e-12);
        t.truth("doubled Icp passes", !within(doubled.bandwidth(), closed.bandwidth(), 0.03));
        t.truth("halved Icp passes", !within(halved.bandwidth(), closed.bandwidth(), 0.03));
    });

    run("the lag and the tail add their phase and gain to the open loop", [&](Test& t) {
        const LockPoint point = lock_points(linear).points.front();
        Params params = linear;
        params.ring_lag = 3e-9;
        params.tail_share = 0.1;
        params.tail_tau = 5e-9;
        const LinearLoop plain(linear, point);
        const LinearLoop delayed(params, point);
        for (double freq : {0.3e6, 1.5e6, 20e6}) {
            const double w = 2 * pi * freq;
            const std::complex<double> ratio = delayed.open(freq) / plain.open(freq);
            const double phase = -std::atan(w * 3e-9) + std::atan(w * 5e-9 * 0.9) - std::atan(w * 5e-9);
            const double gain = std::abs(0.9 + 0.1 / std::complex<double>(1, w * 5e-9)) / std::hypot(1, w * 3e-9);
            t.near("phase at " + text(freq), std::arg(ratio), phase, 1e-9);
            t.relative("gain at " + text(freq), std::abs(ratio), gain, 1e-9);
        }
        t.relative("unity at DC", std::abs(delayed.open(1) / plain.open(1)), 1, 1e-6);
        t.truth("the lag raises the peaking", delayed.peaking_db() > plain.peaking_db());
        params.tail_share = 0;
        const LinearLoop lagged(params, point);
        params.ring_lag = 6e-9;
        t.truth("a longer lag raises it more", LinearLoop(params, point).peaking_db() > lagged.peaking_db());
    });

    run("search picks the slowest band over the threshold", [&](Test& t) {
        // 1600 - 60 b >= 37/32 N 50: band 7 at N = 20, band 15 at N = 10
        t.truth("N 20", chosen_band(linear, 20) == 7);
        t.truth("N 10", chosen_band(linear, 10) == 15);
        t.truth("N 14", chosen_band(linear, 14) == 13);
        t.relative("lock vctl band 7 N 20", lock_vctl(linear, 7, 1e9), 0.43, 1e-9);
    });

    // jitter
    run("filter resistor jitter is kT k / (Icp fref)", [&](Test& t) {
        const LockPoint point = lock_points(linear).points.front();
        const double fout = point.n * linear.fref;
        const double expected = boltzmann * 298.15 * (1e9 / fout) / (4e-6 * linear.fref);
        const Jitter wide = jitter(linear, point, 1, 1e10);
        t.relative("rms", wide.total_s, std::sqrt(expected), 0.02);
        t.truth("one share", wide.shares.size() == 1 && wide.shares[0].source == "r1");
    });

    run("timing noise is passed as |H|^2 in time", [&](Test& t) {
        Params params = linear;
        params.noise = {{"ref", NoiseKind::timing, {1e3, 1e9}, {1e-30, 1e-30}}};
        const LockPoint point = lock_points(params).points.front();
        t.relative("in band", output_time_psd(params, point, params.noise[0], 1e3), 1e-30, 1e-3);
        t.truth("out of band", output_time_psd(params, point, params.noise[0], 1e9) < 1e-33);
    });

    run("ring noise is shaped by 1 - H", [&](Test& t) {
        Params params = linear;
        params.noise = {{"ring", NoiseKind::freq, {1e3, 1e9}, {1e4, 1e4}}};
        const LockPoint point = lock_points(params).points.front();
        const double fout = point.n * params.fref;
        params.noise_ring = fout;
        const double far = 500e6;
        t.relative("free running far out", output_time_psd(params, point, params.noise[0], far),
                   1e4 / std::pow(2 * pi * far * fout, 2), 0.01);
        t.truth("suppressed in band", output_time_psd(params, point, params.noise[0], 1e3) <
                                          1e-3 * 1e4 / std::pow(2 * pi * 1e3 * fout, 2));
    });

    run("ring noise taken at another frequency scales with its square", [&](Test& t) {
        Params params = linear;
        params.noise = {{"ring", NoiseKind::freq, {1e3, 1e9}, {1e4, 1e4}}};
        const LockPoint point = lock_points(params).points.front();
        const double fout = point.n * params.fref;
        params.noise_ring = fout;
        const double same = output_time_psd(params, point, params.noise[0], 500e6);
        params.noise_ring = 2 * fout;
        t.relative("taken at twice the output", output_time_psd(params, point, params.noise[0], 500e6), same / 4, 1e-9);
    });

    // worst-case picks
    run("worst picked in both orders", [&](Test& t) {
        t.truth("largest, rising", largest({0.8, 1.6}) == 1);
        t.truth("largest, falling", largest({1.6, 0.8}) == 0);
        t.truth("smallest, rising", smallest({0.8, 1.6}) == 0);
        t.truth("smallest, falling", smallest({1.6, 0.8}) == 1);
        t.truth("largest, middle", largest({1.2, 3.0, 2.9}) == 1);
        bool threw = false;
        try {
            largest({});
        } catch (const ModelError&) {
            threw = true;
        }
        t.truth("empty list refused", threw);
    });

    // event model
    run("filter conserves charge and settles to I R1 C1 / (C1 + C2)", [&](Test& t) {
        const Filter filter{30e3, 40e-12, 0.4e-12, 0.5, 0.5};
        double vctl;
        double vint;
        filter.charge(1e-6, 4e-6, vctl, vint);
        t.relative("charge", 40e-12 * vint + 0.4e-12 * vctl - 40.4e-12 * 0.5, 4e-12, 1e-9);
        t.relative("difference", vctl - vint, 4e-6 * 30e3 * 40 / 40.4, 1e-9);
    });

    run("phase step decays with the right sign", [&](Test& t) {
        const double vctl = lock_vctl(dev, 2, 1e9);
        const StepResponse early = step_response(dev, 2, 20, vctl, 1e-9, 40);
        const StepResponse late = step_response(dev, 2, 20, vctl, -1e-9, 40);
        t.relative("first error", early.errors[0], 1e-9, 0.01);
        t.truth("ref early: the error falls", early.errors[1] < early.errors[0] && early.errors[5] < 0.6e-9);
        t.truth("ref late: the error rises", late.errors[1] > late.errors[0] && late.errors[5] > -0.6e-9);
        for (int k = 0; k < 10; ++k)
            t.near("mirror at cycle " + std::to_string(k), late.errors[std::size_t(k)], -early.errors[std::size_t(k)],
                   0.05e-9);
        t.truth("correction factor between 0 and 1",
                early.correction_factor > 0 && early.correction_factor < 1);
    });

    run("phase step follows the two poles of the continuous loop", [&](Test& t) {
        const auto deviation = [&](double icp) {
            Params params = linear;
            params.source = Table({0.2, 0.8}, {icp, icp});
            params.sink = params.source;
            const double vctl = lock_vctl(params, 7, 1e9);
            const StepResponse response = step_response(params, 7, 20, vctl, 0.5e-9, 60);

            // e(t) / S = (p1 exp(p1 t) - p2 exp(p2 t)) / (p1 - p2), poles of s^2 + 2 zeta wn s + wn^2
            const SecondOrder loop(4e-6, 1e9, 20, 20e3, 40e-12);
            const std::complex<double> root = std::sqrt(std::complex<double>(loop.damping * loop.damping - 1));
            const std::complex<double> p1 = loop.natural * (-loop.damping + root);
            const std::complex<double> p2 = loop.natural * (-loop.damping - root);
            double worst = 0;
            for (std::size_t k = 0; k < response.errors.size(); ++k) {
                const double time = double(k) / params.fref;
                const double expected = ((p1 * std::exp(p1 * time) - p2 * std::exp(p2 * time)) / (p1 - p2)).real();
                worst = std::max(worst, std::abs(response.errors[k] / 0.5e-9 - expected));
            }
            return worst;
        };
        const double nominal = deviation(4e-6);
        t.truth("largest difference " + text(nominal) + " of the step", nominal < 0.04);
        t.truth("doubled Icp passes", deviation(8e-6) > 0.04);
        t.truth("halved Icp passes", deviation(2e-6) > 0.04);
    });

    run("a start on either side of the lock point converges", [&](Test& t) {
        const double vctl = lock_vctl(dev, 2, 1e9);
        for (double offset : {-0.04, 0.04}) {
            const StepResponse response = step_response(dev, 2, 20, vctl + offset, 0, 400);
            t.relative("frequency from " + text(offset), response.final_frequency, 1e9, 5e-4);
            t.near("error from " + text(offset), response.final_error, 0, 50e-12);
        }
    });

    run("a flipped pump sign does not converge", [&](Test& t) {
        const double vctl = lock_vctl(dev, 2, 1e9);
        for (double offset : {-0.04, 0.04}) {
            const StepResponse response = step_response(dev, 2, 20, vctl + offset, 0, 400, -1);
            t.truth("frequency from " + text(offset) + " stays off",
                    std::abs(response.final_frequency / 1e9 - 1) > 0.01);
        }
    });

    run("after a vctl step the ring reaches 1 - 1/e of its new frequency one lag later", [&](Test& t) {
        for (double target : {0.42, 0.44}) {
            const double wanted = 1180e6 - 1e9 * (target - 0.25);
            double reached = 0;
            stepped_edges(linear, 3e-9, target, 3e-9, 3e-9, &reached);
            t.near("frequency after one lag to " + text(target), reached, wanted + (1e9 - wanted) / std::exp(1.0), 2e3);
            stepped_edges(linear, 0, target, 3e-9, 3e-9, &reached);
            t.near("frequency with no lag", reached, wanted, 2e3);
        }
    });

    run("a ring lag delays fb by the phase it loses against an instant change", [&](Test& t) {
        for (double target : {0.42, 0.44}) {
            const double wanted = 1180e6 - 1e9 * (target - 0.25);
            const std::vector<double> instant = stepped_edges(linear, 0, target, 200e-9);
            const std::vector<double> lagged = stepped_edges(linear, 3e-9, target, 200e-9);
            t.truth("same edge count", instant.size() == lagged.size() && instant.size() >= 8);
            const double shift = 3e-9 * (wanted - 1e9) / wanted;
            for (std::size_t k = 2; k < instant.size() && k < lagged.size(); ++k)
                t.near("edge " + std::to_string(k) + " to " + text(target), lagged[k] - instant[k], shift,
                       0.01 * std::abs(shift));
        }
    });

    run("the pump's tail holds back its share of a pulse and delivers it after", [&](Test& t) {
        Params params = linear;
        params.tail_share = 0.1;
        params.tail_tau = 5e-9;
        params.pfd_reset = 0;
        params.divider_delay = 0;
        for (int sign : {-1, 1}) {
            // a sink pulse from ref at 1 ns to fb near 2 ns, or a source pulse from fb near 1 ns to ref at 2 ns
            Loop loop(params, 0.43, 0.43);
            Controls controls;
            controls.band = 7;
            loop.apply(controls);
            loop.align_divider(loop.frequency() * (sign < 0 ? 2e-9 : 1e-9));
            const double before = charge(params, loop);
            double fb = 0;
            double at_end = 0;
            const auto on_fb = [&](const FbEdge& edge) {
                if (!edge.rising || fb > 0)
                    return;
                fb = edge.time;
                at_end = charge(params, loop);
            };
            loop.run_to(sign < 0 ? 1e-9 : 2e-9, on_fb);
            if (sign > 0)
                at_end = charge(params, loop);
            loop.ref_rise();
            loop.run_to(3e-9, on_fb);
            controls.clr = true;
            loop.apply(controls);
            loop.run_to(100e-9, on_fb);
            const double width = sign < 0 ? fb - 1e-9 : 2e-9 - fb;
            const double total = sign * 4e-6 * width;
            const double held = 0.1 * 5e-9 * -std::expm1(-width / 5e-9) / width;
            const std::string where = sign < 0 ? "sink" : "source";
            t.truth(where + " pulse width " + text(width), width > 0.5e-9 && width < 1.5e-9);
            t.relative(where + " charge at the pulse's end", at_end - before, total * (1 - held), 1e-6);
            t.relative(where + " charge after the tail", charge(params, loop) - before, total, 1e-6);
        }
    });

    run("a vanishing lag and tail give the closed form's step response", [&](Test& t) {
        const double vctl = lock_vctl(dev, 2, 1e9);
        const StepResponse plain = step_response(dev, 2, 20, vctl, 1e-9, 12);
        Params params = dev;
        params.ring_lag = 1e-15;
        params.tail_share = 1e-9;
        params.tail_tau = 1e-9;
        const StepResponse delayed = step_response(params, 2, 20, vctl, 1e-9, 12);
        for (std::size_t k = 0; k < plain.errors.size(); ++k)
            t.near("cycle " + std::to_string(k), delayed.errors[k], plain.errors[k], 1e-14);
    });

    run("the lag and the tail weaken the first correction, and the loop still settles", [&](Test& t) {
        const double vctl = lock_vctl(dev, 2, 1e9);
        Params params = dev;
        params.ring_lag = 4e-9;
        params.tail_share = 0.08;
        params.tail_tau = 5e-9;
        const StepResponse plain = step_response(dev, 2, 20, vctl, 1e-9, 12);
        const StepResponse delayed = step_response(params, 2, 20, vctl, 1e-9, 12);
        const double first = plain.errors[0] - plain.errors[1];
        t.truth("first correction " + text(delayed.errors[0] - delayed.errors[1]) + " below " + text(first),
                delayed.errors[0] - delayed.errors[1] < 0.95 * first);
        for (double offset : {-0.04, 0.04}) {
            const StepResponse response = step_response(params, 2, 20, vctl + offset, 0, 400);
            t.relative("frequency from " + text(offset), response.final_frequency, 1e9, 5e-4);
            t.near("error from " + text(offset), response.final_error, 0, 50e-12);
        }
    });

    run("a step's fitted terms: gain, charge and ring offset", [&](Test& t) {
        const double vctl = lock_vctl(dev, 2, 1e9);
        const StepResponse plain = step_response(dev, 2, 20, vctl, 1e-9, 12);

        // twice the pump's current corrects the first cycle about twice as hard
        const StepResponse strong = step_response(dev, 2, 20, vctl, 1e-9, 12, 1, {2, 0, 0});
        const double ratio = (strong.errors[0] - strong.errors[1]) / (plain.errors[0] - plain.errors[1]);
        t.truth("first correction ratio " + text(ratio), ratio > 1.8 && ratio < 2.2);

        // a charge q a cycle settles where the pump returns it, e = q / Icp, with the gain's Icp
        const double icp = dev.icp(vctl);
        for (double gain : {1.0, 2.0})
            for (double charge : {-1e-15, 1e-15}) {
                const StepResponse held = step_response(dev, 2, 20, vctl, 0, 400, 1, {gain, charge, 0});
                t.relative("settled error, gain " + text(gain) + ", charge " + text(charge), held.final_error,
                           charge / (gain * icp), 0.05);
            }

        // a ring 0.5% off its curve drifts 100 ps a cycle at first, and the integral path removes it
        for (double offset : {-0.005, 0.005}) {
            const StepResponse off = step_response(dev, 2, 20, vctl, 0, 400, 1, {1, 0, offset});
            t.near("first drift from " + text(offset), off.errors[1] - off.errors[0], -offset * 20e-9, 15e-12);
            t.near("settled error from " + text(offset), off.final_error, 0, 5e-12);
            t.relative("frequency from " + text(offset), off.final_frequency, 1e9, 1e-4);
        }
        t.input_error("a zero gain", [&] { step_response(dev, 2, 20, vctl, 0, 12, 1, {0, 0, 0}); }, "gain scale");
        t.input_error("a ring offset of one", [&] { step_response(dev, 2, 20, vctl, 0, 12, 1, {1, 0, 1}); },
                      "gain scale");
    });

    run("hold drift from a constant leak", [&](Test& t) {
        const Params leaky = with_leak(linear, 40e-9);
        const LockPoint point = lock_points(leaky).points.front();
        const double rise = 40e-9 * 20e-6 / 40.04e-12 + 40e-9 * 20e3 * 40 / 40.04;
        const double start = leaky.ring[std::size_t(point.band)](point.vctl);
        t.relative("drift", hold_drift(leaky, point, 20e-6), -100 * 1e9 * rise / start, 0.01);
        t.near("no leak", hold_drift(linear, point, 20e-6), 0, 1e-9);
    });

    // cold start through the logic
    run("cold start locks on the searched band", [&](Test& t) {
        for (int n : {10, 20}) {
            const std::unique_ptr<Logic> logic = make_logic();
            bool preset = false;
            bool opened_after_preset = true;
            const ColdStart start = cold_start(linear, *logic, n, cold_start_cycles,
                                               [&](const Loop&, const LogicOutputs& outputs) {
                                                   preset = preset || outputs.mid;
                                                   if (outputs.en && !preset)
                                                       opened_after_preset = false;
                                               });
            const std::string where = "N " + std::to_string(n);
            t.truth(where + " locked", start.locked);
            t.truth(where + " band " + std::to_string(start.band), start.band == chosen_band(linear, n));
            t.truth(where + " en rose before the mid preset", opened_after_preset);
            t.truth(where + " time " + text(start.time), start.time > 3.4e-6 && start.time < 15e-6);
            t.near(where + " vctl", start.vctl, lock_vctl(linear, start.band, n * linear.fref), 0.02);
        }
    });

    run("cold start locks with the ring's lag and the pump's tail", [&](Test& t) {
        Params params = linear;
        params.ring_lag = 4e-9;
        params.tail_share = 0.08;
        params.tail_tau = 5e-9;
        const std::unique_ptr<Logic> logic = make_logic();
        const ColdStart start = cold_start(params, *logic, 20);
        t.truth("locked", start.locked);
        t.near("vctl", start.vctl, lock_vctl(params, start.band, 20 * params.fref), 0.02);
    });

    run("cold start with every band too slow never opens the gate", [&](Test& t) {
        Params slow = linear;
        for (int band = 0; band < band_count; ++band)
            slow.ring[std::size_t(band)] = Curve({0.2, 0.8}, {500e6 - 10e6 * band, 400e6 - 10e6 * band});
        const std::unique_ptr<Logic> logic = make_logic();
        const ColdStart start = cold_start(slow, *logic, 20, 2000);
        t.truth("not locked", !start.locked);
    });

    // divider delay, cross-temperature search and records by lock point
    run("a divider delay takes 360 fc t degrees of phase margin at the crossover", [&](Test& t) {
        const LockPoint point = lock_points(linear).points.front();
        Params params = linear;
        params.divider_delay = 0;
        const LinearLoop plain(params, point);
        params.divider_delay = 1.24e-9;
        const LinearLoop delayed(params, point);
        double low = 1e4;
        double high = 1e8;
        for (int i = 0; i < 200; ++i) {
            const double middle = std::sqrt(low * high);
            (std::abs(plain.open(middle)) > 1 ? low : high) = middle;
        }
        const double crossover = std::sqrt(low * high);
        const double margin = 180 + std::arg(plain.open(crossover)) * 180 / pi;
        const double lost = margin - (180 + std::arg(delayed.open(crossover)) * 180 / pi);
        t.relative("gain unchanged at the crossover", std::abs(delayed.open(crossover)), 1, 1e-9);
        t.relative("phase margin lost", lost, 360 * crossover * 1.24e-9, 1e-6);
        t.truth("the loss is a fraction of a degree to a few degrees", lost > 0.1 && lost < 5);
        t.relative("output magnitude is the forward path's", std::abs(delayed.closed(crossover)),
                   std::abs(delayed.open(crossover) / (1.0 + delayed.open(crossover))), 1e-9);
        t.truth("the delay raises the bandwidth", delayed.bandwidth() > plain.bandwidth());
    });

    run("reader takes a divider delay for every modulus", [&](Test& t) {
        std::string base;
        std::istringstream lines(file_text(cases + "model_linear.txt"));
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("divider_delay", 0) != 0)
                base += line + "\n";
        std::string every;
        for (int modulus = 5; modulus <= 10; ++modulus)
            every += "divider_delay " + std::to_string(modulus) + " " + text(1e-9 + 0.1e-9 * modulus) + "\n";
        const Params params = parse_params(base + every, "memory");
        t.relative("modulus 5", params.delay(5), 1.5e-9, 1e-12);
        t.relative("modulus 10", params.delay(10), 2.0e-9, 1e-12);
        t.relative("the single record is modulus 10's", params.divider_delay, 2.0e-9, 1e-12);
        LockPoint point = lock_points(params).points.front();
        point.n = 10;
        t.relative("the linear loop takes its own modulus", LinearLoop(params, point).divider_delay, 1.5e-9, 1e-12);
        t.relative("a single record holds for every modulus", linear.delay(7), 300e-12, 1e-12);
        t.input_error("one modulus missing", [&] { parse_params(base + every.substr(every.find('\n') + 1), "memory"); },
                      "no divider_delay of modulus 5");
        t.input_error("modulus 11", [&] { parse_params(base + every + "divider_delay 11 1e-9\n", "memory"); },
                      "is not 5 to 10");
        t.input_error("both forms", [&] { parse_params(base + every + "divider_delay 1e-9\n", "memory"); },
                      "both alone and by modulus");
        t.input_error("neither", [&] { parse_params(base, "memory"); }, "no divider_delay record");
    });

    run("each lock point takes the records of its own site, else blends them in vctl", [&](Test& t) {
        const std::string base = file_text(cases + "model_linear.txt");
        const Params params = parse_params(base + "ring_lag 1e-9\n"
                                           "point 3 0.40\nring_lag 2e-9\npump_tail 0.1 4e-9\n"
                                           "point 3 0.60\nring_lag 3e-9\n"
                                           "point 5 0.45\nring_lag 4e-9\n", "memory");
        t.near("its own site", at_point(params, 3, 0.40).ring_lag, 2e-9, 1e-21);
        t.near("halfway between sites on two bands", at_point(params, 7, 0.425).ring_lag, 3e-9, 1e-21);
        t.near("two thirds of the way", at_point(params, 3, 0.55).ring_lag, 3e-9 + 1e-9 / 3, 1e-21);
        t.near("held below the lowest site", at_point(params, 3, 0.30).ring_lag, 2e-9, 1e-21);
        t.near("held above the highest site", at_point(params, 9, 0.70).ring_lag, 3e-9, 1e-21);
        t.near("tail from its only site", at_point(params, 5, 0.55).tail_share, 0.1, 0);
        t.near("the first site's records by default", params.ring_lag, 2e-9, 0);
        const Params unplaced = parse_params(base + "ring_lag 1e-9\n", "memory");
        t.near("a file without sites holds everywhere", at_point(unplaced, 9, 0.7).ring_lag, 1e-9, 0);
        const Params noise = read_params(cases + "model_dev.txt");
        t.truth("noise of a file without sites", !at_point(noise, 2, 0.3).noise.empty());
        t.input_error("a site without records", [&] { parse_params(base + "point 3 0.4\n", "memory"); },
                      "holds no record");
        t.input_error("lag twice at one site", [&] { parse_params(base + "point 3 0.4\nring_lag 1e-9\nring_lag 2e-9\n", "memory"); },
                      "given twice");
        t.input_error("a site on band 16", [&] { parse_params(base + "point 16 0.4\nring_lag 1e-9\n", "memory"); },
                      "is not 0 to 15");
        t.input_error("ring noise at a site without its frequency",
                      [&] { parse_params(base + "point 3 0.4\nnoise ring freq 1000 1e4\n", "memory"); },
                      "needs the noise_ring record");
    });

    run("noise between two sites is blended in vctl, the ring's relative to its frequency", [&](Test& t) {
        std::string base;
        std::istringstream lines(file_text(cases + "model_linear.txt"));
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("noise", 0) != 0)
                base += line + "\n";
        const std::string sites = "point 2 0.30\nnoise_ring 1e9\nnoise ring freq 1000 4e4\nnoise ring freq 1e6 4e4\n"
                                  "noise r1 series 1000 1e-16\nnoise r1 series 1e6 1e-16\n"
                                  "point 6 0.50\nnoise_ring 5e8\nnoise ring freq 1000 2e4\nnoise ring freq 1e6 2e4\n"
                                  "noise r1 series 1000 3e-16\nnoise r1 series 1e6 3e-16\n";
        const Params params = parse_params(base + sites, "memory");
        const Params middle = at_point(params, 4, 0.40);
        // relative ring noise 4e-14 and 8e-14 /Hz, so 6e-14 at a ring of 750 MHz
        t.relative("ring frequency", middle.noise_ring, 750e6, 1e-12);
        const auto source = [](const Params& at, const std::string& name) {
            for (const NoiseSource& item : at.noise)
                if (item.name == name)
                    return item(1e4);
            return std::nan("");
        };
        t.relative("ring halfway", source(middle, "ring"), 6e-14 * 750e6 * 750e6, 1e-9);
        t.relative("r1 halfway", source(middle, "r1"), 2e-16, 1e-9);
        t.relative("a quarter of the way", source(at_point(params, 3, 0.35), "r1"), 1.5e-16, 1e-9);
        t.relative("held below the lowest site", source(at_point(params, 0, 0.25), "r1"), 1e-16, 1e-9);
        t.relative("held above the highest site", source(at_point(params, 9, 0.70), "r1"), 3e-16, 1e-9);
        t.relative("a site's own point", source(at_point(params, 6, 0.50), "ring"), 2e4, 1e-12);
        t.input_error("sites with other sources", [&] {
            at_point(parse_params(base + sites + "point 7 0.60\nnoise pump current 1000 1e-25\n", "memory"), 7, 0.55);
        }, "different sources");
    });

    run("the logic's search visits one band a bit and confirms its code", [&](Test& t) {
        const auto fast = [&](int band) { return linear.ring[std::size_t(band)](0.25); };
        const SearchTrace trace = logic_search(fast, 1e9);
        t.truth("band 7 at N 20", trace.band == 7 && trace.confirmed);
        t.truth("visits 8, 4, 6, 7", trace.visited == std::vector<int>({8, 4, 6, 7}));
        for (int n = 10; n <= 20; n += 2)
            t.truth("as the scan at N " + std::to_string(n), logic_search(fast, n * 50e6).band == chosen_band(linear, n));
        const SearchTrace none = logic_search([](int) { return 0.9e9; }, 1e9);
        t.truth("every band too slow ends unconfirmed on band 0", none.band == 0 && !none.confirmed);
        t.truth("and counts band 0", none.visited.back() == 0 && none.visited.size() == 5);
    });

    run("a search at the other temperature is judged on the corner's own curves", [&](Test& t) {
        const auto with_cross = [&](double factor, const std::vector<int>& bands) {
            std::string records = file_text(cases + "model_linear.txt");
            for (int band : bands)
                records += "cross -40 " + std::to_string(band) + " " + text(factor * (1600e6 - 60e6 * band)) + "\n";
            return parse_params(records, "memory");
        };
        std::vector<int> every(16);
        for (int band = 0; band < 16; ++band)
            every[std::size_t(band)] = band;

        // measured 8% slower: 0.92 (1600 - 60 b) against 36, 37 and 38 counts leaves bands 6 and 5 at N 20
        const SearchResult slower = cross_lock_points(with_cross(0.92, every));
        t.truth("nothing lost", slower.unreachable.empty());
        std::vector<int> at_twenty;
        for (const LockPoint& point : slower.points) {
            t.truth("tagged with its temperature", point.calibrated == -40);
            if (point.n == 20) {
                at_twenty.push_back(point.band);
                t.near("band " + std::to_string(point.band) + " on its own curve", point.vctl,
                       0.25 + (600e6 - 60e6 * point.band) / 1e9, 1e-9);
            }
        }
        t.truth("bands 6 and 5 at N 20", at_twenty == std::vector<int>({6, 5}));

        // measured 23% slower: bands 2, 1 and 0 at N 20, and 1 and 0 cannot reach down to 1 GHz
        const SearchResult lost = cross_lock_points(with_cross(0.77, every));
        std::size_t lost_at_twenty = 0;
        for (const std::string& line : lost.unreachable)
            lost_at_twenty += line.rfind("N 20 ", 0) == 0;
        t.truth("two lost at N 20", lost_at_twenty == 2);
        bool band_two = false;
        for (const LockPoint& point : lost.points)
            band_two = band_two || (point.n == 20 && point.band == 2);
        t.truth("band 2 judged at N 20", band_two);

        // the search at N 20 visits 8, 4, 2 and 1: a file without band 1 cannot be judged
        t.input_error("visited band missing", [&] { cross_lock_points(with_cross(0.77, {8, 4, 2})); }, "visits band");
        t.truth("no cross record, no point", cross_lock_points(linear).points.empty());
        t.input_error("a cross record twice", [&] {
            parse_params(file_text(cases + "model_linear.txt") + "cross 125 3 1e9\ncross 125 3 1e9\n", "memory");
        }, "given twice");
    });

    run("cold start restarts the divider at the pump's release", [&](Test& t) {
        for (double share : {0.0, 0.5}) {
            const std::unique_ptr<Logic> logic = make_logic();
            double released = -1;
            double rise = -1;
            double frequency = 0;
            bool clear = true;
            bool fb = false;
            bool preset = false;
            cold_start(linear, *logic, 20, cold_start_cycles,
                       [&](const Loop& loop, const LogicOutputs& outputs) {
                           preset = preset || outputs.mid;
                           if (preset && clear && !outputs.clr && released < 0) {
                               released = loop.time();
                               frequency = loop.frequency();
                           }
                           if (released >= 0 && rise < 0 && loop.fb() && !fb)
                               rise = loop.time();
                           clear = outputs.clr;
                           fb = loop.fb();
                       }, share);
            t.relative("first fb rise after release at share " + text(share), rise - released,
                       share * 20 / frequency + linear.divider_delay, 0.02);
        }
        const std::unique_ptr<Logic> logic = make_logic();
        t.input_error("a whole count", [&] { cold_start(linear, *logic, 20, cold_start_cycles, {}, 1.0); }, "below 1");
    });

    // command line
    run("figures print every row", [&](Test& t) {
        const Result result = cli("figures " + cases + "model_dev.txt");
        t.truth("status 0, stderr: " + result.err, result.status == 0);
        for (const char* name : {"bw_min_mhz", "bw_max_mhz", "peaking_db", "jitter_ps", "jitter_r1_ps",
                                 "jitter_ring_ps", "lock_time_us", "hold_drift_pct"})
            t.truth(std::string(name) + " printed", !std::isnan(figure(result.out, name)));
        t.truth("bandwidth ordered", figure(result.out, "bw_min_mhz") <= figure(result.out, "bw_max_mhz"));
        t.truth("no lock failure", result.out.find("lock_failed") == std::string::npos);
    });

    run("figures fail without noise records or with a bad file", [&](Test& t) {
        const Result quiet = cli("figures " + cases + "model_no_noise.txt");
        t.truth("no noise: status 2", quiet.status == 2 && quiet.err.find("no noise record") != std::string::npos);
        t.truth("no noise: nothing printed", quiet.out.empty());
        t.truth("missing record", cli("figures " + cases + "model_missing.txt").status == 2);
        t.truth("absent file", cli("figures " + cases + "model_absent.txt").status == 2);
        t.truth("no arguments", cli("").status == 2);
    });

    run("figures judge a search at the other temperature and print its lost locks", [&](Test& t) {
        std::string records = file_text(cases + "model_dev.txt");
        for (int band = 0; band < band_count; ++band)
            records += "cross 125 " + std::to_string(band) + " " + text(0.8 * dev.ring[std::size_t(band)](0.25)) + "\n";
        const std::string path = "build/model_test_cross.txt";
        std::ofstream(path) << records;
        const Result result = cli("figures " + path);
        t.truth("status 0, stderr: " + result.err, result.status == 0);
        t.truth("cross points judged", figure(result.out, "cross_lock_points") > 0);
        t.truth("lost locks printed", !std::isnan(figure(result.out, "cross_lock_lost")));
        const Result plain = cli("figures " + cases + "model_dev.txt");
        t.truth("bandwidth over the union", figure(result.out, "bw_max_mhz") >= figure(plain.out, "bw_max_mhz"));
        t.truth("no cross figure without cross records", std::isnan(figure(plain.out, "cross_lock_lost")));
        const Result listed = cli("points " + path);
        std::istringstream lines(listed.out);
        int own = 0;
        int cross = 0;
        for (std::string line; std::getline(lines, line);) {
            own += line.rfind("point own ", 0) == 0;
            cross += line.rfind("point 125 ", 0) == 0;
        }
        t.truth("points lists both kinds", listed.status == 0 && own > 0 && cross > 0);
        t.truth("a band and N judged once", cross <= int(figure(result.out, "cross_lock_points")));
    });

    run("step prints one error a cycle and the correction factor", [&](Test& t) {
        const Result result = cli("step " + cases + "model_dev.txt --band 2 --n 20 --vctl 0.3803 --step 1e-9 --cycles 12");
        t.truth("status 0", result.status == 0);
        std::istringstream lines(result.out);
        int cycles = 0;
        for (std::string line; std::getline(lines, line);)
            if (line.rfind("cycle " + std::to_string(cycles) + " error_s ", 0) == 0)
                ++cycles;
        t.truth("12 cycles", cycles == 12);
        t.truth("correction factor", figure(result.out, "correction_factor") > 0);
        t.truth("missing option", cli("step " + cases + "model_dev.txt --band 2 --n 20 --vctl 0.38 --step 1e-9").status == 2);
        t.truth("odd N", cli("step " + cases + "model_dev.txt --band 2 --n 19 --vctl 0.38 --step 1e-9 --cycles 5").status == 2);
        t.truth("garbled step", cli("step " + cases + "model_dev.txt --band 2 --n 20 --vctl 0.38 --step 1ns --cycles 5").status == 2);
    });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
