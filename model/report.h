// Lock from reset at each rate
#pragma once

#include <ostream>

#include "analysis.h"
#include "controller.h"

namespace roavel {

constexpr double kRunLength = 10e-6;
constexpr double kSettledMargin = 1e-6;
constexpr int kDivides[] = {14, 16, 18};

RateFigures lock_from_reset(const Params& params, int divide);
int print_report(const Params& params, std::ostream& out);

}  // namespace roavel
