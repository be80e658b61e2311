// Lock from reset at each rate
#pragma once

#include <ostream>

#include "analysis.h"
#include "controller.h"
#include "noise.h"

namespace roavel {

constexpr double kRunLength = 10e-6;
constexpr double kSettledMargin = 1e-6;
constexpr int kDivides[] = {14, 16, 18};

RateFigures lock_from_reset(const Params& params, int divide);
int print_report(const Params& params, std::ostream& out);

// The report with random jitter from the noise inputs, and the phase noise by source in csv_path
int print_report(const Params& params, const NoiseInputs& noise, const std::string& csv_path, std::ostream& out);

void print_noise(const Params& params, const std::vector<RateFigures>& rates, const NoiseInputs& noise,
                 const std::string& csv_path, std::ostream& out);

}  // namespace roavel
