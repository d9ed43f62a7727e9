#pragma once

#include <cstddef>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// the input cannot be read or the command line is wrong (exit status 2)
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the input was read but the measurement cannot be made (exit status 3)
struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Trace {
    std::string file;
    std::string signal;
    std::vector<double> time;
    std::vector<double> value;
};

struct Window {
    double from;
    double to;
};

enum class Edge { rise, fall };

// trace access
Trace read_trace(const std::string& path, const std::string& signal);
Window window(const Trace& trace, std::optional<double> from, std::optional<double> to);
double value_at(const Trace& trace, double t);
Trace slice(const Trace& trace, Window span);

// edges
std::vector<double> crossings(const Trace& trace, double level, Edge edge);
std::vector<double> within(const std::vector<double>& times, Window span);

struct Frequency {
    double freq_hz;
    double period_s;
    double jitter_pp_s;
    std::size_t edges;
};
Frequency frequency(const std::vector<double>& rises);

struct PhaseError {
    double t_ref;
    double error;
};
std::vector<PhaseError> phase_errors(const std::vector<double>& ref_rises,
                                     const std::vector<double>& fb_rises);

struct Phase {
    double first_s;
    double last_s;
    double mean_s;
    double max_abs_s;
    std::size_t edges;
};
Phase phase_summary(const std::vector<PhaseError>& errors);

// integrals of the piecewise-linear trace
double integral(const Trace& part);
double mean(const Trace& trace, Window span);
double fundamental(const Trace& part, double period);

struct Ripple {
    double pp_v;
    double mean_v;
    double fund_v;
    std::size_t periods;
    Window span;
};
Ripple ripple(const Trace& trace, double period, Window span);
double spur_dbc(double amplitude, double fref, double kvco);

// pulse shape
struct Duty {
    double mean_pct;
    double min_pct;
    double max_pct;
    std::size_t cycles;
};
Duty duty_cycles(const std::vector<double>& rises, const std::vector<double>& falls);

struct Pulses {
    std::size_t pulses;
    std::size_t gaps;
    double min_pulse_pct;
    std::optional<double> min_low_pct;
};
Pulses pulses(const std::vector<double>& rises, const std::vector<double>& falls, double period);

// a status flag against the control it reports on, judged from settle after each control edge up to
// the next edge, where the flag may still show the level before it
struct Follows {
    std::size_t intervals;
    std::size_t misses;
    std::size_t short_intervals;
};
Follows follows(const Trace& flag, const Trace& control, double level, double settle, bool inverse);

}  // namespace meas
