// Threshold crossings of a sampled waveform
#pragma once

#include <vector>

namespace roavel::isf {

enum class Edge { rising, falling };

// Times where v crosses `threshold` in the given direction, by linear interpolation
// between samples, from time `from` on. t must not fall.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double threshold,
                              Edge edge, double from = -1e300);

// Linear interpolation of v at time x (clamped at the ends).
double value_at(const std::vector<double>& t, const std::vector<double>& v, double x);

// Slope dv/dt at time x, from the two samples around it.
double slope_at(const std::vector<double>& t, const std::vector<double>& v, double x);

}  // namespace roavel::isf
