#pragma once

#include "linear.hpp"
#include "loop.hpp"

#include <vector>

namespace model {

// phase step from lock: error E = t_fb - t_ref of each reference cycle
struct StepResponse {
    std::vector<double> errors;
    double correction_factor;
    double final_frequency;
    double final_error;  // last fb edge against the nearest ref edge
    std::size_t fb_edges;
};

// terms fitted to a transistor run: the loop gain scaled through the pump's current, a constant charge
// into vctl each reference cycle, and the ring's frequency off its curve by a share
struct StepTerms {
    double gain = 1;
    double charge = 0;
    double offset = 0;
};

StepResponse step_response(const Params& params, int band, int n, double vctl, double step, int cycles,
                           double pump_polarity = 1, const StepTerms& terms = {});

// least-squares g of e[k+1] - e[k] = -g e[k] + c
double correction_factor(const std::vector<double>& errors);

// frequency drift with the pump frozen, in percent of the lock frequency
double hold_drift(const Params& params, const LockPoint& point, double duration);

}
