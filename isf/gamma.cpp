// ISF figures from samples over one period
#include "gamma.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace roavel::isf {

namespace {

constexpr double two_pi = 2 * M_PI;

double wrap(double x) {
    double w = std::fmod(x, two_pi);
    return w < 0 ? w + two_pi : w;
}

}  // namespace

std::vector<IsfPoint> periodic(std::vector<IsfPoint> points) {
    if (points.size() < 3) throw std::invalid_argument("an ISF needs at least 3 samples");
    for (auto& p : points) {
        if (!std::isfinite(p.phase) || !std::isfinite(p.gamma)) throw std::invalid_argument("ISF sample is not finite");
        p.phase = wrap(p.phase);
    }
    std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    for (std::size_t k = 1; k < points.size(); ++k)
        if (points[k].phase - points[k - 1].phase < 1e-12)
            throw std::invalid_argument("two ISF samples at the same phase");
    return points;
}

double interpolate(const std::vector<IsfPoint>& sorted, double x) {
    x = wrap(x);
    std::size_t n = sorted.size();
    auto it = std::upper_bound(sorted.begin(), sorted.end(), x,
                               [](double value, const IsfPoint& p) { return value < p.phase; });
    std::size_t k = it - sorted.begin();
    const IsfPoint& right = k == n ? sorted[0] : sorted[k];
    const IsfPoint& left = k == 0 ? sorted[n - 1] : sorted[k - 1];
    double x0 = left.phase;
    double x1 = right.phase;
    if (k == 0) x0 -= two_pi;
    if (k == n) x1 += two_pi;
    return left.gamma + (right.gamma - left.gamma) * (x - x0) / (x1 - x0);
}

double gamma_dc(const std::vector<IsfPoint>& points) {
    auto s = periodic(points);
    double sum = 0;
    for (std::size_t k = 0; k < s.size(); ++k) {
        const auto& a = s[k];
        const auto& b = s[(k + 1) % s.size()];
        double width = k + 1 == s.size() ? b.phase + two_pi - a.phase : b.phase - a.phase;
        sum += 0.5 * (a.gamma + b.gamma) * width;
    }
    return sum / two_pi;
}

double gamma_rms(const std::vector<IsfPoint>& points) {
    auto s = periodic(points);
    double sum = 0;
    for (std::size_t k = 0; k < s.size(); ++k) {
        const auto& a = s[k];
        const auto& b = s[(k + 1) % s.size()];
        double width = k + 1 == s.size() ? b.phase + two_pi - a.phase : b.phase - a.phase;
        // exact integral of a linear segment squared
        sum += (a.gamma * a.gamma + a.gamma * b.gamma + b.gamma * b.gamma) * width / 3;
    }
    return std::sqrt(sum / two_pi);
}

double Harmonic::magnitude() const { return std::hypot(a, b); }

std::vector<Harmonic> fourier(const std::vector<IsfPoint>& points, int harmonics) {
    auto s = periodic(points);
    const int grid = 4096;
    std::vector<Harmonic> out(harmonics + 1, Harmonic{0, 0});
    for (int j = 0; j < grid; ++j) {
        double x = two_pi * (j + 0.5) / grid;
        double g = interpolate(s, x);
        for (int n = 0; n <= harmonics; ++n) {
            out[n].a += 2.0 * g * std::cos(n * x) / grid;
            out[n].b += 2.0 * g * std::sin(n * x) / grid;
        }
    }
    return out;
}

double correlation(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size() || x.size() < 2) throw std::invalid_argument("correlation needs two equal series");
    double n = x.size();
    double mx = 0, my = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        mx += x[k] / n;
        my += y[k] / n;
    }
    double sxy = 0, sxx = 0, syy = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxy += (x[k] - mx) * (y[k] - my);
        sxx += (x[k] - mx) * (x[k] - mx);
        syy += (y[k] - my) * (y[k] - my);
    }
    if (sxx <= 0 || syy <= 0) return std::numeric_limits<double>::quiet_NaN();
    return sxy / std::sqrt(sxx * syy);
}

}  // namespace roavel::isf
