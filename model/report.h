// Lock from reset at each rate
#pragma once

#include <ostream>

#include "analysis.h"
#include "controller.h"

namespace roavel {

constexpr double kRunLength = 10e-6;
constexpr double kSettledMargin = 1e-6;
constexpr int kDivides[] = {14, 16, 18};

struct RateFigures {
    int divide;
    int band;
    int code;
    bool cal_fail;
    LockPoint point;
    double gain_error_pct;
    double bandwidth_hz;
    double peaking_db;
    Settling settling;
    bool locked_at_end;
    double locked_rise_s;
    bool locked_after_settle;
};

// The time of the last rise of locked, or -1 when it never rose
double last_locked_rise(const std::vector<ControlChange>& changes);

RateFigures lock_from_reset(const Params& params, int divide);
int print_report(const Params& params, std::ostream& out);

}  // namespace roavel
