// Phase shifts of kicks from edge trains
#pragma once

#include <vector>

namespace roavel::isf {

// One kick: its start time, and how long after it edges are left out while it settles.
struct Kick {
    double time;
    double settle;
};

// Least-squares fit of every edge train of one transient to
//   t(j, n) = offset_j + n T + drift(n) + sum of shift_k over the kicks before the edge,
// with drift a quadratic and cubic term in n. Edge j = 0 is the phase reference.
// Edges within a kick's settling window are left out. shift_k > 0 means kick k delayed
// the edges, so its phase shift is -2 pi shift_k / T.
struct ShiftFit {
    double period = 0;
    std::vector<double> shifts;   // seconds, one for each kick
    double residual_rms = 0;      // seconds, of the edges that were used
    std::size_t edges_used = 0;

    // Model terms, for phase_at
    std::vector<double> offsets;
    double drift2 = 0, drift3 = 0, scale = 1;
    double origin = 0;
    std::vector<double> kick_times;

    // Phase in [0, 2 pi) of time t against the reference train's edges (0 at its edge)
    double phase_at(double t) const;
};

// Throws std::runtime_error when a train is too short, skips an edge (an interval outside
// 0.5 to 1.5 periods) or the fit is singular.
ShiftFit fit_shifts(const std::vector<std::vector<double>>& trains, const std::vector<Kick>& kicks);

}  // namespace roavel::isf
