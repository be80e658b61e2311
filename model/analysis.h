// Loop figures from runs of the model
#pragma once

#include <string>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "params.h"

namespace roavel {

constexpr double kPhaseTolerance = 10e-12;

struct Settling {
    double time_s;  // first reference edge of the final run within tolerance
    bool settled;
};

// Settling of a phase-error record that ends at t_end; it must stay settled for margin_s
Settling find_settling(const std::vector<Loop::PhaseError>& errors, double t_end, double margin_s,
                       double tolerance = kPhaseTolerance);

// Mean phase error over the edges of the last span_s before t_end, NaN without an edge
double static_offset(const std::vector<Loop::PhaseError>& errors, double t_end, double span_s);

// Linear loop at the vctrl where the band meets N times the reference
struct LockPoint {
    double vctrl;
    double kvco_hz_per_v;
    double icp_a;
    LinearLoop loop;
};
LockPoint lock_point(const Params& params, int band, int code, int divide);

// Nominal Icp R Kvco / N: 64 uA x 7 kOhm x 1.6 GHz/V / 16
constexpr double kNominalGainHz = 64e-6 * 7e3 * 1.6e9 / 16;

struct StepRun {
    std::vector<Loop::PhaseError> errors;
};

struct StepSetup {
    int divide = 16;
    int band = 8;
    int code = 14;
    double vc1 = 0.325;
    double vctrl = 0.325;
    double ref_first_s = 1e-9;
    double fb_first_s = 1e-9;
    int cycles = 100;
};

// Controller bypassed, hold low, starting quiet at t = 0
StepRun run_step(const Params& params, const StepSetup& setup);

// Figures of one rate's lock from reset
struct RateFigures {
    int divide = 0;
    int band = 0;
    int code = 0;
    bool cal_fail = false;
    LockPoint point{};
    double gain_error_pct = 0;
    double bandwidth_hz = 0;
    double peaking_db = 0;
    Settling settling{};
    double static_offset_s = 0;
    bool locked_at_end = false;
    double locked_rise_s = -1;
    bool locked_after_settle = false;
};

// Worst of the rates
struct Summary {
    double bandwidth_min_hz;
    double bandwidth_max_hz;
    double peaking_db;
    double lock_time_s;
    bool locked_after_settle;
};
Summary summarize(const std::vector<RateFigures>& rates);

// The time of the last rise of locked, or -1 when it never rose
double last_locked_rise(const std::vector<ControlChange>& changes);

}  // namespace roavel
