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

}  // namespace roavel
