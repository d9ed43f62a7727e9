#include "meas.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace meas;

namespace {

const char* usage =
    "usage:\n"
    "  meas edges FILE SIG --level V [--edge rise|fall] [--from T] [--to T]\n"
    "  meas freq FILE SIG --level V [--from T] [--to T]\n"
    "  meas phase FILE REF FB --level V [--from T] [--to T] [--list]\n"
    "  meas ripple FILE SIG --period T [--from T] [--to T]\n"
    "  meas spur FILE SIG --fref F --kvco K [--from T] [--to T]\n"
    "  meas duty FILE SIG --level V [--from T] [--to T]\n"
    "  meas pulses FILE SIG --level V --period T [--from T] [--to T]\n"
    "  meas mean FILE SIG [--from T] [--to T]\n"
    "  meas follows FILE FLAG CONTROL --level V --settle T [--inverse]";

struct Command {
    std::size_t signals;
    std::set<std::string> allowed;
    std::set<std::string> required;
};

const std::map<std::string, Command> commands = {
    {"edges", {1, {"--level", "--edge", "--from", "--to"}, {"--level"}}},
    {"freq", {1, {"--level", "--from", "--to"}, {"--level"}}},
    {"phase", {2, {"--level", "--from", "--to", "--list"}, {"--level"}}},
    {"ripple", {1, {"--period", "--from", "--to"}, {"--period"}}},
    {"spur", {1, {"--fref", "--kvco", "--from", "--to"}, {"--fref", "--kvco"}}},
    {"duty", {1, {"--level", "--from", "--to"}, {"--level"}}},
    {"pulses", {1, {"--level", "--period", "--from", "--to"}, {"--level", "--period"}}},
    {"mean", {1, {"--from", "--to"}, {}}},
    {"follows", {2, {"--level", "--settle", "--inverse"}, {"--level", "--settle"}}},
};

struct Arguments {
    std::string command;
    std::string file;
    std::vector<std::string> signals;
    std::map<std::string, std::string> options;
};

Arguments parse_arguments(int argc, char** argv)
{
    if (argc < 2)
        throw InputError(usage);
    Arguments arguments;
    arguments.command = argv[1];
    const auto found = commands.find(arguments.command);
    if (found == commands.end())
        throw InputError("unknown command " + arguments.command + "\n" + usage);
    const Command& command = found->second;

    std::vector<std::string> positional;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            positional.push_back(word);
            continue;
        }
        if (!command.allowed.count(word))
            throw InputError(arguments.command + " takes no option " + word);
        if (arguments.options.count(word))
            throw InputError("option " + word + " given twice");
        if (word == "--list" || word == "--inverse") {
            arguments.options[word] = "";
            continue;
        }
        if (i + 1 == argc)
            throw InputError("option " + word + " needs a value");
        arguments.options[word] = argv[++i];
    }

    if (positional.size() != 1 + command.signals)
        throw InputError(arguments.command + " takes FILE and " + std::to_string(command.signals) +
                         " signal name(s)\n" + usage);
    arguments.file = positional.front();
    arguments.signals.assign(positional.begin() + 1, positional.end());
    for (const auto& name : command.required)
        if (!arguments.options.count(name))
            throw InputError(arguments.command + " needs " + name);
    return arguments;
}

std::optional<double> option(const Arguments& arguments, const std::string& name)
{
    const auto found = arguments.options.find(name);
    if (found == arguments.options.end())
        return std::nullopt;
    const std::string& field = found->second;
    char* end = nullptr;
    const double number = std::strtod(field.c_str(), &end);
    if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(number))
        throw InputError("option " + name + ": " + field + " is not a number");
    return number;
}

double positive(const Arguments& arguments, const std::string& name)
{
    const double number = *option(arguments, name);
    if (!(number > 0.0))
        throw InputError("option " + name + " must be positive");
    return number;
}

Edge edge_option(const Arguments& arguments)
{
    const auto found = arguments.options.find("--edge");
    if (found == arguments.options.end() || found->second == "rise")
        return Edge::rise;
    if (found->second == "fall")
        return Edge::fall;
    throw InputError("option --edge: " + found->second + " is neither rise nor fall");
}

void print(const char* name, double value)
{
    std::printf("%s = %.12g\n", name, value);
}

void print(const char* name, std::size_t value)
{
    std::printf("%s = %zu\n", name, value);
}

void print_ripple(const Ripple& result)
{
    print("ripple_pp_v", result.pp_v);
    print("ripple_mean_v", result.mean_v);
    print("ripple_fund_v", result.fund_v);
    print("periods", result.periods);
}

void run(const Arguments& arguments)
{
    const std::string& command = arguments.command;
    const Trace trace = read_trace(arguments.file, arguments.signals.front());
    const Window span = window(trace, option(arguments, "--from"), option(arguments, "--to"));
    const std::optional<double> level = option(arguments, "--level");

    if (command == "edges") {
        const Edge edge = edge_option(arguments);
        const auto times = within(crossings(trace, *level, edge), span);
        if (times.empty())
            throw MeasureError(std::string("no ") + (edge == Edge::rise ? "rising" : "falling") +
                               " edge in the window");
        for (double t : times)
            std::printf("%.12g\n", t);
    } else if (command == "freq") {
        const Frequency result = frequency(within(crossings(trace, *level, Edge::rise), span));
        print("freq_hz", result.freq_hz);
        print("period_s", result.period_s);
        print("period_jitter_pp_s", result.jitter_pp_s);
        print("edges", result.edges);
    } else if (command == "phase") {
        const Trace feedback = read_trace(arguments.file, arguments.signals[1]);
        const auto errors = phase_errors(within(crossings(trace, *level, Edge::rise), span),
                                         crossings(feedback, *level, Edge::rise));
        const Phase result = phase_summary(errors);
        print("phase_first_s", result.first_s);
        print("phase_last_s", result.last_s);
        print("phase_mean_s", result.mean_s);
        print("phase_max_abs_s", result.max_abs_s);
        print("edges", result.edges);
        if (arguments.options.count("--list"))
            for (const auto& e : errors)
                std::printf("%.12g %.12g\n", e.t_ref, e.error);
    } else if (command == "ripple") {
        print_ripple(ripple(trace, positive(arguments, "--period"), span));
    } else if (command == "spur") {
        const double fref = positive(arguments, "--fref");
        const double kvco = positive(arguments, "--kvco");
        const Ripple result = ripple(trace, 1.0 / fref, span);
        const double spur = spur_dbc(result.fund_v, fref, kvco);
        print_ripple(result);
        print("spur_dbc", spur);
    } else if (command == "duty") {
        const Duty result = duty_cycles(within(crossings(trace, *level, Edge::rise), span),
                                        within(crossings(trace, *level, Edge::fall), span));
        print("duty_pct", result.mean_pct);
        print("duty_min_pct", result.min_pct);
        print("duty_max_pct", result.max_pct);
        print("cycles", result.cycles);
    } else if (command == "pulses") {
        const Pulses result = pulses(within(crossings(trace, *level, Edge::rise), span),
                                     within(crossings(trace, *level, Edge::fall), span),
                                     positive(arguments, "--period"));
        print("pulses", result.pulses);
        print("gaps", result.gaps);
        print("min_pulse_pct", result.min_pulse_pct);
        if (result.min_low_pct)
            print("min_low_pct", *result.min_low_pct);
    } else if (command == "mean") {
        print("mean", mean(trace, span));
    } else if (command == "follows") {
        const Follows result = follows(trace, read_trace(arguments.file, arguments.signals[1]), *level,
                                       positive(arguments, "--settle"), arguments.options.count("--inverse") > 0);
        print("intervals", result.intervals);
        print("misses", result.misses);
        print("short_intervals", result.short_intervals);
    }
}

}  // namespace

int main(int argc, char** argv)
{
    Arguments arguments;
    try {
        arguments = parse_arguments(argc, argv);
    } catch (const InputError& error) {
        std::fprintf(stderr, "meas: %s\n", error.what());
        return 2;
    }

    std::string signals;
    for (const auto& name : arguments.signals)
        signals += " " + name;
    try {
        run(arguments);
    } catch (const InputError& error) {
        std::fprintf(stderr, "meas: %s\n", error.what());
        return 2;
    } catch (const MeasureError& error) {
        std::fprintf(stderr, "meas: %s%s: %s\n", arguments.file.c_str(), signals.c_str(), error.what());
        return 3;
    }
    return 0;
}
