#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

// the parameter file or the command line cannot be used (exit status 2)
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the inputs were read but a figure cannot be made (exit status 3)
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 16;

// monotone cubic (Fritsch-Carlson) through measured points, extended by the end tangents
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double operator()(double at) const;
    double slope(double at) const;
    double first() const { return x_.front(); }
    double last() const { return x_.back(); }
    bool empty() const { return x_.empty(); }
    std::size_t size() const { return x_.size(); }

private:
    std::size_t segment(double at) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> tangent_;
};

// piecewise linear, held at the end values
class Table {
public:
    Table() = default;
    Table(std::vector<double> x, std::vector<double> y);

    double operator()(double at) const;
    double first() const { return x_.front(); }
    double last() const { return x_.back(); }

private:
    std::vector<double> x_;
    std::vector<double> y_;
};

enum class NoiseKind { timing, current, series, freq };

// one-sided density, interpolated and extended along straight lines in log-log
struct NoiseSource {
    std::string name;
    NoiseKind kind;
    std::vector<double> freq;
    std::vector<double> psd;

    double operator()(double at) const;
};

// records measured at one lock point (band, vctl). Records given before any point line form a site
// with no place, which holds wherever no placed site carries that record.
struct Site {
    bool placed = false;
    int band = -1;
    double vctl = 0;
    bool has_lag = false;
    double ring_lag = 0;
    bool has_tail = false;
    double tail_share = 0;
    double tail_tau = 0;
    std::vector<NoiseSource> noise;
    double noise_ring = 0;
};

struct Params {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double fref = 0;
    double window_fast = 0;
    double window_slow = 0;
    std::array<Curve, band_count> ring;
    Table source;
    Table sink;
    Table leak;
    double pfd_reset = 0;
    double divider_delay = 0;
    std::map<int, double> divider_delays;
    double r1 = 0;
    double c1 = 0;
    double c2 = 0;
    double precharge_fast = 0;
    double precharge_mid = 0;
    double precharge_tau = 0;
    std::vector<NoiseSource> noise;
    double noise_ring = 0;

    // the ring's frequency follows vctl through a first-order lag, and a share of the pump's current
    // arrives through a first-order tail; both absent unless given
    double ring_lag = 0;
    double tail_share = 0;
    double tail_tau = 0;

    // every site of the file; the records above are those of the site nearest the point asked for
    std::vector<Site> sites;

    // each searched band's frequency at the window's fast end, measured at another temperature, by
    // temperature and band
    std::map<double, std::map<int, double>> cross;

    double icp(double vctl) const { return 0.5 * (source(vctl) + sink(vctl)); }
    // ck edge to fb edge at modulus M, the single divider_delay record where no modulus is given
    double delay(int modulus) const;
};

// params with the lag, tail and noise of the site at that very band and vctl, else blended linearly in
// vctl between the nearest sites below and above it that hold the record, else held at the nearest; a
// site with no place serves only where no placed site has the record
Params at_point(const Params& params, int band, double vctl);

// band >= 0 asks for that band's curve alone, as the step response needs; the others may be absent
Params read_params(const std::string& path, int band = -1);
Params parse_params(const std::string& text, const std::string& name, int band = -1);

std::string kind_name(NoiseKind kind);

}
