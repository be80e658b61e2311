// Phase noise from an ISF and cyclostationary current noise (Hajimiri and Lee)
#pragma once

#include <vector>

#include "gamma.h"

namespace roavel::isf {

// Phase noise of one source is kept as two numbers, its white and its flicker part at
// 1 MHz, so that S_phi(f) = white * (1e6 / f)^2 + flicker * (1e6 / f)^3 (one-sided, rad^2/Hz).
struct PhaseNoise {
    double white = 0;
    double flicker = 0;

    double at(double f_hz) const;            // S_phi(f)
    double dbc_hz(double f_hz) const;        // L(f) = 10 log10(S_phi(f) / 2)
    PhaseNoise& operator+=(const PhaseNoise& other);
};

// Current noise of a node at one phase of the cycle: S_i(f) = white + flicker_1mhz * 1e6 / f
// (one-sided, A^2/Hz).
struct CurrentNoise {
    double phase;
    double white;
    double flicker_1mhz;
};

// Fit S(f) = white + flicker_1mhz * 1e6 / f to spectra at two or more frequencies by least
// squares on the relative error. A negative part is clamped at zero.
CurrentNoise fit_current_noise(double phase, const std::vector<double>& f_hz, const std::vector<double>& s);

// Phase noise that a node's current noise makes, with g(x) = dphi/dq in rad/C:
// white  = mean_x(g(x)^2 S_white(x)) / (2 pi 1e6)^2
// flicker = mean_x(g(x) sqrt(S_flicker(x, 1 MHz)))^2 / (2 pi 1e6)^2
// Both g and the noise are interpolated periodically on a fine grid of phases.
PhaseNoise node_phase_noise(const std::vector<IsfPoint>& g_rad_per_coulomb, const std::vector<CurrentNoise>& noise);

}  // namespace roavel::isf
