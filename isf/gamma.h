// ISF figures from samples over one period
#pragma once

#include <vector>

namespace roavel::isf {

// One point of a sampled ISF: phase in radians (any real, taken modulo 2 pi) and its value.
struct IsfPoint {
    double phase;
    double gamma;
};

// The samples sorted by phase in [0, 2 pi), for a periodic linear interpolant.
// Throws std::invalid_argument for fewer than 3 samples, a non-finite value or two
// samples at the same phase.
std::vector<IsfPoint> periodic(std::vector<IsfPoint> points);

// Value of the periodic linear interpolant at phase x.
double interpolate(const std::vector<IsfPoint>& sorted, double x);

// Mean over one period of the periodic linear interpolant (Gamma_dc = c0 / 2).
double gamma_dc(const std::vector<IsfPoint>& points);

// Root mean square over one period of the periodic linear interpolant (Gamma_rms).
double gamma_rms(const std::vector<IsfPoint>& points);

// Fourier coefficients of Gamma(x) = c0 / 2 + sum a_n cos(n x) + b_n sin(n x), by
// integration of the interpolant on a fine grid; c_n = hypot(a_n, b_n).
struct Harmonic {
    double a;
    double b;
    double magnitude() const;
};
std::vector<Harmonic> fourier(const std::vector<IsfPoint>& points, int harmonics);

// Correlation coefficient of two equally long series (NaN if either is constant).
double correlation(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace roavel::isf
