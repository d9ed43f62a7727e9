#include "linear.hpp"
#include "runs.hpp"
#include "start.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace model;

namespace {

const char* usage =
    "usage:\n"
    "  enaclk_model figures PARAMS [--noise-csv FILE]\n"
    "  enaclk_model step PARAMS --band B --n N --vctl V --step S --cycles K";

constexpr double hold_time = 20e-6;

struct Arguments {
    std::string command;
    std::string params;
    std::map<std::string, std::string> options;
};

Arguments parse_arguments(int argc, char** argv, const std::map<std::string, std::set<std::string>>& allowed,
                          const std::map<std::string, std::set<std::string>>& required)
{
    if (argc < 3)
        throw InputError(usage);
    Arguments arguments{argv[1], argv[2], {}};
    if (!allowed.count(arguments.command))
        throw InputError("unknown command " + arguments.command + "\n" + usage);
    for (int i = 3; i < argc; i += 2) {
        const std::string option = argv[i];
        if (!allowed.at(arguments.command).count(option))
            throw InputError("unknown option " + option + "\n" + usage);
        if (i + 1 >= argc)
            throw InputError(option + " needs a value");
        if (arguments.options.count(option))
            throw InputError(option + " given twice");
        arguments.options[option] = argv[i + 1];
    }
    for (const auto& option : required.at(arguments.command))
        if (!arguments.options.count(option))
            throw InputError(arguments.command + " needs " + option + "\n" + usage);
    return arguments;
}

double real(const Arguments& arguments, const std::string& option)
{
    const std::string& text = arguments.options.at(option);
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(option + " " + text + " is not a finite number");
    return value;
}

int integer(const Arguments& arguments, const std::string& option)
{
    const double value = real(arguments, option);
    if (value != std::floor(value) || std::abs(value) > 1e9)
        throw InputError(option + " " + arguments.options.at(option) + " is not an integer");
    return int(value);
}

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

std::string where(const LockPoint& point)
{
    char text[96];
    std::snprintf(text, sizeof text, "band %d, N %d, vctl %.4f V, Kvco %.1f MHz/V", point.band, point.n,
                  point.vctl, point.kvco / 1e6);
    return text;
}

void write_noise_csv(const std::string& path, const Params& params, const LockPoint& point)
{
    std::ofstream out(path);
    if (!out)
        throw InputError(path + ": cannot write");
    out << "freq_hz";
    for (const NoiseSource& source : params.noise)
        out << "," << source.name << "_dbc_hz";
    out << ",total_dbc_hz\n";

    // single-sideband L(f) = S_phi / 2, with S_phi from the output time density
    const double fout = point.n * params.fref;
    const int steps = int(std::ceil(40 * std::log10(jitter_to / jitter_from)));
    for (int i = 0; i <= steps; ++i) {
        const double freq = jitter_from * std::pow(jitter_to / jitter_from, double(i) / steps);
        double total = 0;
        out << freq;
        for (const NoiseSource& source : params.noise) {
            const double phase = output_time_psd(params, point, source, freq) * std::pow(2 * pi * fout, 2);
            total += phase;
            out << "," << 10 * std::log10(phase / 2);
        }
        out << "," << 10 * std::log10(total / 2) << "\n";
    }
    if (!out)
        throw InputError(path + ": write error");
}

int figures(const Arguments& arguments)
{
    const Params params = read_params(arguments.params);
    if (params.noise.empty())
        throw InputError(arguments.params + ": no noise record, so the jitter cannot be estimated");
    const SearchResult search = lock_points(params);
    if (search.points.empty())
        throw ModelError("no lock point: the search leaves no band that crosses N fref in the window");
    std::printf("# model figures from %s, corner %s\n", arguments.params.c_str(), params.corner.c_str());

    // bandwidth and peaking over every lock point
    std::vector<double> bandwidths;
    std::vector<double> peakings;
    for (const LockPoint& point : search.points) {
        const LinearLoop loop(params, point);
        bandwidths.push_back(loop.bandwidth());
        peakings.push_back(loop.peaking_db());
    }
    const std::size_t narrow = smallest(bandwidths);
    const std::size_t wide = largest(bandwidths);
    const std::size_t peaked = largest(peakings);
    figure("bw_min_mhz", bandwidths[narrow] / 1e6);
    std::printf("# bw_min_mhz at %s\n", where(search.points[narrow]).c_str());
    figure("bw_max_mhz", bandwidths[wide] / 1e6);
    std::printf("# bw_max_mhz at %s\n", where(search.points[wide]).c_str());
    figure("peaking_db", peakings[peaked]);
    std::printf("# peaking_db at %s\n", where(search.points[peaked]).c_str());
    std::printf("# lock points: %zu\n", search.points.size());

    // jitter at the worst lock point
    std::vector<Jitter> jitters;
    std::vector<double> totals;
    for (const LockPoint& point : search.points) {
        jitters.push_back(jitter(params, point));
        totals.push_back(jitters.back().total_s);
    }
    const std::size_t noisy = largest(totals);
    figure("jitter_ps", totals[noisy] * 1e12);
    for (const JitterShare& share : jitters[noisy].shares)
        figure("jitter_" + share.source + "_ps", share.rms_s * 1e12);
    std::printf("# jitter_ps at %s, 10 kHz to 25 MHz, an estimate from the noise records\n",
                where(search.points[noisy]).c_str());
    if (arguments.options.count("--noise-csv"))
        write_noise_csv(arguments.options.at("--noise-csv"), params, search.points[noisy]);

    // cold start through the logic
    bool failed = false;
    double slowest = 0;
    for (int n = 10; n <= 20; n += 2) {
        const std::unique_ptr<Logic> logic = make_logic();
        const ColdStart start = cold_start(params, *logic, n);
        std::printf("# lock_time N = %d: %.4g us, band %d, vctl %.4f V at en%s\n", n, start.time * 1e6, start.band,
                    start.vctl, start.locked ? "" : (start.cal_fail ? ", cal_fail" : ", no lock"));
        failed = failed || !start.locked;
        slowest = std::max(slowest, start.time);
    }
    figure("lock_time_us", slowest * 1e6);
    if (failed)
        figure("lock_failed", 1);

    // holdover at the worst lock point
    std::vector<double> drifts;
    for (const LockPoint& point : search.points)
        drifts.push_back(std::abs(hold_drift(params, point, hold_time)));
    const std::size_t drifting = largest(drifts);
    figure("hold_drift_pct", drifts[drifting]);
    std::printf("# hold_drift_pct at %s, 20 us with the pump frozen\n", where(search.points[drifting]).c_str());

    for (const std::string& missing : search.unreachable)
        std::printf("# no lock point: %s\n", missing.c_str());
    if (!search.unreachable.empty())
        figure("unreachable_lock_points", double(search.unreachable.size()));
    return failed || !search.unreachable.empty() ? 4 : 0;
}

int step(const Arguments& arguments)
{
    const Params params = read_params(arguments.params, integer(arguments, "--band"));
    const StepResponse response =
        step_response(params, integer(arguments, "--band"), integer(arguments, "--n"), real(arguments, "--vctl"),
                      real(arguments, "--step"), integer(arguments, "--cycles"));
    if (response.errors.size() < std::size_t(integer(arguments, "--cycles")))
        throw ModelError("fb gave " + std::to_string(response.fb_edges) + " edges in " +
                         arguments.options.at("--cycles") + " reference cycles");
    for (std::size_t k = 0; k < response.errors.size(); ++k)
        std::printf("cycle %zu error_s %.6e\n", k, response.errors[k]);
    std::printf("correction_factor = %.6g\n", response.correction_factor);
    return 0;
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, std::set<std::string>> allowed = {
        {"figures", {"--noise-csv"}},
        {"step", {"--band", "--n", "--vctl", "--step", "--cycles"}},
    };
    const std::map<std::string, std::set<std::string>> required = {
        {"figures", {}},
        {"step", {"--band", "--n", "--vctl", "--step", "--cycles"}},
    };
    try {
        const Arguments arguments = parse_arguments(argc, argv, allowed, required);
        if (arguments.command == "figures")
            return figures(arguments);
        return step(arguments);
    } catch (const InputError& error) {
        std::fprintf(stderr, "enaclk_model: %s\n", error.what());
        return 2;
    } catch (const ModelError& error) {
        std::fprintf(stderr, "enaclk_model: %s\n", error.what());
        return 3;
    }
}
