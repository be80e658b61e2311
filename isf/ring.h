// Ring ISF and phase noise
#pragma once

#include <string>
#include <vector>

#include "gamma.h"

namespace roavel::isf {

// Sign check of a node's ISF: a positive charge on a rising node advances the phase and
// on a falling node delays it, so Gamma must follow the node's slope dV/dt at the kick
// phases. Throws std::runtime_error naming the node when the correlation is below
// `minimum`, or when Gamma at the steepest rise is not positive and at the steepest fall
// not negative. Returns the correlation.
double check_isf_sign(const std::string& node, const std::vector<double>& gamma, const std::vector<double>& slope,
                      double minimum = 0.5);

// Linearity of the kicks: the largest difference of Gamma between full and half charge
// at the same phase, in percent of the node's largest |Gamma|.
double linearity_pct(const std::vector<double>& full, const std::vector<double>& half, double peak);

}  // namespace roavel::isf
