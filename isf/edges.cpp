// Threshold crossings of a sampled waveform
#include "edges.h"

#include <algorithm>
#include <stdexcept>

namespace roavel::isf {

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double threshold,
                              Edge edge, double from) {
    if (t.size() != v.size()) throw std::invalid_argument("crossings: time and value lengths differ");
    std::vector<double> times;
    for (std::size_t k = 1; k < t.size(); ++k) {
        if (t[k] < from) continue;
        double a = v[k - 1] - threshold;
        double b = v[k] - threshold;
        bool crossed = edge == Edge::rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (!crossed) continue;
        double time = t[k - 1] + (t[k] - t[k - 1]) * a / (a - b);
        if (time >= from) times.push_back(time);
    }
    return times;
}

namespace {

std::size_t segment(const std::vector<double>& t, double x) {
    if (t.size() < 2) throw std::invalid_argument("waveform has fewer than two samples");
    auto it = std::upper_bound(t.begin(), t.end(), x);
    std::size_t k = it - t.begin();
    return std::clamp<std::size_t>(k, 1, t.size() - 1);
}

}  // namespace

double value_at(const std::vector<double>& t, const std::vector<double>& v, double x) {
    std::size_t k = segment(t, x);
    if (x <= t.front()) return v.front();
    if (x >= t.back()) return v.back();
    double span = t[k] - t[k - 1];
    if (span <= 0) return v[k];
    return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / span;
}

double slope_at(const std::vector<double>& t, const std::vector<double>& v, double x) {
    std::size_t k = segment(t, x);
    double span = t[k] - t[k - 1];
    return span > 0 ? (v[k] - v[k - 1]) / span : 0.0;
}

}  // namespace roavel::isf
