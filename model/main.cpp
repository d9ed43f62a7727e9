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
    "  enaclk_model points PARAMS\n"
    "  enaclk_model step PARAMS --band B --n N --vctl V --step S --cycles K [--gain G] [--charge Q] [--offset X]";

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

std::string origin(const LockPoint& point)
{
    if (std::isnan(point.calibrated))
        return "own search";
    char text[48];
    std::snprintf(text, sizeof text, "search at %g C", point.calibrated);
    return text;
}

std::string where(const LockPoint& point)
{
    char text[160];
    std::snprintf(text, sizeof text, "band %d, N %d, vctl %.4f V, Kvco %.1f MHz/V, %s", point.band, point.n,
                  point.vctl, point.kvco / 1e6, origin(point).c_str());
    return text;
}

// one judged lock point with the records of the site nearest it
struct Judged {
    LockPoint point;
    Params local;
    double bandwidth;
    double peaking;
};

struct Judgement {
    std::vector<Judged> points;
    std::vector<std::string> unreachable;
    std::vector<std::string> lost;
    std::size_t crossed;
};

Judgement judge(const Params& params)
{
    const SearchResult own = lock_points(params);
    const SearchResult cross = cross_lock_points(params);
    Judgement result{{}, own.unreachable, cross.unreachable, cross.points.size()};

    // a band and N that an earlier search left already is judged once, under that search
    std::vector<LockPoint> points;
    for (const auto* found : {&own.points, &cross.points})
        for (const LockPoint& point : *found)
            if (std::none_of(points.begin(), points.end(), [&](const LockPoint& other) {
                    return other.band == point.band && other.n == point.n;
                }))
                points.push_back(point);
    if (points.empty())
        throw ModelError("no lock point: the search leaves no band that crosses N fref in the window");
    for (const LockPoint& point : points) {
        Params local = at_point(params, point.band, point.vctl);
        const LinearLoop loop(local, point);
        result.points.push_back({point, std::move(local), loop.bandwidth(), loop.peaking_db()});
    }
    return result;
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
    if (std::none_of(params.sites.begin(), params.sites.end(), [](const Site& site) { return !site.noise.empty(); }))
        throw InputError(arguments.params + ": no noise record, so the jitter cannot be estimated");
    const Judgement judged = judge(params);
    std::printf("# model figures from %s, corner %s\n", arguments.params.c_str(), params.corner.c_str());

    // bandwidth and peaking over every lock point
    std::vector<double> bandwidths;
    std::vector<double> peakings;
    for (const Judged& item : judged.points) {
        bandwidths.push_back(item.bandwidth);
        peakings.push_back(item.peaking);
    }
    const std::size_t narrow = smallest(bandwidths);
    const std::size_t wide = largest(bandwidths);
    const std::size_t peaked = largest(peakings);
    figure("bw_min_mhz", bandwidths[narrow] / 1e6);
    std::printf("# bw_min_mhz at %s\n", where(judged.points[narrow].point).c_str());
    figure("bw_max_mhz", bandwidths[wide] / 1e6);
    std::printf("# bw_max_mhz at %s\n", where(judged.points[wide].point).c_str());
    figure("peaking_db", peakings[peaked]);
    std::printf("# peaking_db at %s\n", where(judged.points[peaked].point).c_str());
    std::size_t only_cross = 0;
    for (const Judged& item : judged.points) {
        only_cross += !std::isnan(item.point.calibrated);
        std::printf("# lock point: %s, bandwidth %.4f MHz, peaking %.3f dB\n", where(item.point).c_str(),
                    item.bandwidth / 1e6, item.peaking);
    }
    std::printf("# lock points: %zu, %zu of them left only by a search at the other temperature\n",
                judged.points.size(), only_cross);

    // jitter at the worst lock point
    std::vector<Jitter> jitters;
    std::vector<double> totals;
    for (const Judged& item : judged.points) {
        jitters.push_back(jitter(item.local, item.point));
        totals.push_back(jitters.back().total_s);
    }
    const std::size_t noisy = largest(totals);
    figure("jitter_ps", totals[noisy] * 1e12);
    for (const JitterShare& share : jitters[noisy].shares)
        figure("jitter_" + share.source + "_ps", share.rms_s * 1e12);
    std::printf("# jitter_ps at %s, 10 kHz to 25 MHz, an estimate from the noise records\n",
                where(judged.points[noisy].point).c_str());
    if (arguments.options.count("--noise-csv"))
        write_noise_csv(arguments.options.at("--noise-csv"), judged.points[noisy].local, judged.points[noisy].point);

    // cold start through the logic, the worst over the divider's phase at the pump's release
    bool failed = false;
    double slowest = 0;
    for (int n = 10; n <= 20; n += 2) {
        const int band = chosen_band(params, n);
        const double vctl = band < 0 ? std::nan("") : lock_vctl(params, band, n * params.fref);
        const Params local = std::isnan(vctl) ? params : at_point(params, band, vctl);
        ColdStart worst{true, false, 0, -1, 0};
        int worst_phase = 0;
        for (int phase = 0; phase < release_phases; ++phase) {
            const std::unique_ptr<Logic> logic = make_logic();
            const ColdStart start = cold_start(local, *logic, n, cold_start_cycles, {}, double(phase) / release_phases);
            if (phase == 0 || (!start.locked && worst.locked) || (start.locked == worst.locked && start.time > worst.time)) {
                worst = start;
                worst_phase = phase;
            }
        }
        std::printf("# lock_time N = %d: %.4g us, band %d, vctl %.4f V at en, divider released %d/%d of a count "
                    "before its fb rise%s\n", n, worst.time * 1e6, worst.band, worst.vctl, worst_phase, release_phases,
                    worst.locked ? "" : (worst.cal_fail ? ", cal_fail" : ", no lock"));
        failed = failed || !worst.locked;
        slowest = std::max(slowest, worst.time);
    }
    figure("lock_time_us", slowest * 1e6);
    if (failed)
        figure("lock_failed", 1);

    // holdover at the worst lock point
    std::vector<double> drifts;
    for (const Judged& item : judged.points)
        drifts.push_back(std::abs(hold_drift(item.local, item.point, hold_time)));
    const std::size_t drifting = largest(drifts);
    figure("hold_drift_pct", drifts[drifting]);
    std::printf("# hold_drift_pct at %s, 20 us with the pump frozen\n", where(judged.points[drifting].point).c_str());

    for (const std::string& missing : judged.unreachable)
        std::printf("# no lock point: %s\n", missing.c_str());
    if (!judged.unreachable.empty())
        figure("unreachable_lock_points", double(judged.unreachable.size()));
    if (params.cross.empty()) {
        std::printf("# no cross record, so no search at the other temperature is judged\n");
    } else {
        for (const std::string& lost : judged.lost)
            std::printf("# lost lock: %s\n", lost.c_str());
        figure("cross_lock_points", double(judged.crossed));
        figure("cross_lock_lost", double(judged.lost.size()));
    }
    return failed || !judged.unreachable.empty() ? 4 : 0;
}

// every judged lock point, one line each, for the model bench to find where the rows are decided
int points(const Arguments& arguments)
{
    const Params params = read_params(arguments.params);
    const Judgement judged = judge(params);
    for (const Judged& item : judged.points) {
        const double rms = item.local.noise.empty() ? std::nan("") : jitter(item.local, item.point).total_s;
        std::printf("point %s %d %d %.6f %.6e %.6e %.6e %.6e\n",
                    std::isnan(item.point.calibrated) ? "own" : std::to_string(int(item.point.calibrated)).c_str(),
                    item.point.n, item.point.band, item.point.vctl, item.point.kvco, item.bandwidth, item.peaking, rms);
    }
    for (const std::string& lost : judged.lost)
        std::printf("# lost lock: %s\n", lost.c_str());
    return 0;
}

int step(const Arguments& arguments)
{
    const Params params = at_point(read_params(arguments.params, integer(arguments, "--band")),
                                   integer(arguments, "--band"), real(arguments, "--vctl"));
    StepTerms terms;
    if (arguments.options.count("--gain"))
        terms.gain = real(arguments, "--gain");
    if (arguments.options.count("--charge"))
        terms.charge = real(arguments, "--charge");
    if (arguments.options.count("--offset"))
        terms.offset = real(arguments, "--offset");
    const StepResponse response =
        step_response(params, integer(arguments, "--band"), integer(arguments, "--n"), real(arguments, "--vctl"),
                      real(arguments, "--step"), integer(arguments, "--cycles"), 1, terms);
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
        {"points", {}},
        {"step", {"--band", "--n", "--vctl", "--step", "--cycles", "--gain", "--charge", "--offset"}},
    };
    const std::map<std::string, std::set<std::string>> required = {
        {"figures", {}},
        {"points", {}},
        {"step", {"--band", "--n", "--vctl", "--step", "--cycles"}},
    };
    try {
        const Arguments arguments = parse_arguments(argc, argv, allowed, required);
        if (arguments.command == "figures")
            return figures(arguments);
        if (arguments.command == "points")
            return points(arguments);
        return step(arguments);
    } catch (const InputError& error) {
        std::fprintf(stderr, "enaclk_model: %s\n", error.what());
        return 2;
    } catch (const ModelError& error) {
        std::fprintf(stderr, "enaclk_model: %s\n", error.what());
        return 3;
    }
}
