// Phase noise from an ISF and cyclostationary current noise (Hajimiri and Lee)
#include "noise.h"

#include <cmath>
#include <stdexcept>

namespace roavel::isf {

double PhaseNoise::at(double f_hz) const {
    double r = 1e6 / f_hz;
    return white * r * r + flicker * r * r * r;
}

double PhaseNoise::dbc_hz(double f_hz) const { return 10 * std::log10(at(f_hz) / 2); }

PhaseNoise& PhaseNoise::operator+=(const PhaseNoise& other) {
    white += other.white;
    flicker += other.flicker;
    return *this;
}

CurrentNoise fit_current_noise(double phase, const std::vector<double>& f_hz, const std::vector<double>& s) {
    if (f_hz.size() != s.size() || f_hz.size() < 2) throw std::invalid_argument("noise fit needs two or more frequencies");
    // rows: (1, 1e6/f) / s  against 1
    double a11 = 0, a12 = 0, a22 = 0, b1 = 0, b2 = 0;
    for (std::size_t k = 0; k < s.size(); ++k) {
        if (!(s[k] > 0) || !std::isfinite(s[k]) || !(f_hz[k] > 0))
            throw std::invalid_argument("noise spectrum value is not positive and finite");
        double u = 1 / s[k];
        double v = 1e6 / f_hz[k] / s[k];
        a11 += u * u;
        a12 += u * v;
        a22 += v * v;
        b1 += u;
        b2 += v;
    }
    double det = a11 * a22 - a12 * a12;
    if (!(std::abs(det) > 0)) throw std::invalid_argument("noise fit is singular (one frequency?)");
    double white = (b1 * a22 - b2 * a12) / det;
    double flicker = (a11 * b2 - a12 * b1) / det;
    // refit one part alone if the other came out negative
    if (white < 0) {
        white = 0;
        flicker = b2 / a22;
    }
    if (flicker < 0) {
        flicker = 0;
        white = b1 / a11;
    }
    return {phase, white, flicker};
}

PhaseNoise node_phase_noise(const std::vector<IsfPoint>& g, const std::vector<CurrentNoise>& noise) {
    auto gs = periodic(g);
    std::vector<IsfPoint> white, flicker;
    for (const auto& n : noise) {
        white.push_back({n.phase, n.white});
        flicker.push_back({n.phase, std::sqrt(n.flicker_1mhz)});
    }
    white = periodic(white);
    flicker = periodic(flicker);
    const int grid = 2048;
    double mean_white = 0, mean_flicker = 0;
    for (int j = 0; j < grid; ++j) {
        double x = 2 * M_PI * (j + 0.5) / grid;
        double gx = interpolate(gs, x);
        mean_white += gx * gx * interpolate(white, x) / grid;
        mean_flicker += gx * interpolate(flicker, x) / grid;
    }
    double w2 = std::pow(2 * M_PI * 1e6, 2);
    return {mean_white / w2, mean_flicker * mean_flicker / w2};
}

}  // namespace roavel::isf
