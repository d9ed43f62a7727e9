#pragma once

#include "params.hpp"

#include <cmath>
#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace model {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

// where the loop settles for one band and one N
struct LockPoint {
    int band;
    int n;
    double vctl;
    double kvco;  // Hz/V, negative: the ring slows as vctl rises
    double icp;
    // temperature of a search made at the other end of the range, NaN for the corner's own
    double calibrated = std::nan("");
};

// continuous-time loop: PFD Icp/2pi with the pump's tail, Z(s) of R1, C1 and C2, 2 pi Kvco/(s (1 + s lag)),
// 1/N and the divider's delay
struct LinearLoop {
    double icp;
    double kvco;
    double n;
    double r1;
    double c1;
    double c2;
    double ring_lag = 0;
    double tail_share = 0;
    double tail_tau = 0;
    double divider_delay = 0;

    LinearLoop(const Params& params, const LockPoint& point);
    LinearLoop(double icp, double kvco, double n, double r1, double c1, double c2);

    std::complex<double> impedance(double freq) const;
    // pump current against the charge the PFD asks for, and ring frequency against vctl's, both 1 at DC
    std::complex<double> pump(double freq) const;
    std::complex<double> ring(double freq) const;
    std::complex<double> divider(double freq) const;
    std::complex<double> open(double freq) const;
    // ref to output; the divider's delay sits in the feedback path only
    std::complex<double> closed(double freq) const { return open(freq) / divider(freq) / (1.0 + open(freq)); }
    std::complex<double> error(double freq) const { return 1.0 / (1.0 + open(freq)); }

    double bandwidth() const;
    double peaking_db() const;
};

// lock points the band search can leave
struct SearchResult {
    std::vector<LockPoint> points;
    std::vector<std::string> unreachable;
};

constexpr int search_margin = 5;
constexpr int search_window = 32;

int chosen_band(const Params& params, int n, int margin = search_margin);
SearchResult lock_points(const Params& params, int margin = search_margin);
double lock_vctl(const Params& params, int band, double freq);

// the logic's search on each band's frequency at the window's fast end: from the MSB down a trial bit
// stays set when its count over the window reaches 32 + margin, and the final code is counted once more
struct SearchTrace {
    int band;
    bool confirmed;
    std::vector<int> visited;
};

SearchTrace logic_search(const std::function<double(int)>& fast, double target, int margin = search_margin);

// the search run on the frequencies measured at each other temperature (the cross records) for every N,
// with one count either way, and each band it leaves taken on the corner's own curves; a band that
// cannot reach N fref there inside the window is a lost lock
SearchResult cross_lock_points(const Params& params, int margin = search_margin);

// index of the largest key, the first one on a tie
std::size_t largest(const std::vector<double>& keys);
std::size_t smallest(const std::vector<double>& keys);

// output time jitter, each source through its own transfer
struct JitterShare {
    std::string source;
    double rms_s;
};

struct Jitter {
    std::vector<JitterShare> shares;
    double total_s;
};

constexpr double jitter_from = 10e3;
constexpr double jitter_to = 25e6;

double output_time_psd(const Params& params, const LockPoint& point, const NoiseSource& source,
                       double freq);
Jitter jitter(const Params& params, const LockPoint& point, double from = jitter_from,
              double to = jitter_to);

}
