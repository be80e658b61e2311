// Event model against the analytic second-order step response
#include <cmath>
#include <sstream>

#include "analysis.h"
#include "check.h"
#include "params.h"

using namespace roavel;

namespace {

// Linear ring of 1.6 GHz/V through 4 GHz at 0.325 V, flat pump of 64 uA at code 14
Params loop_params(double r, double c1) {
    std::ostringstream text;
    text << "corner tt\nref_hz 250e6\nr_ohm " << r << "\nc1_f " << c1 << "\nc2_f " << c1 / 1000
         << "\nvpre_v 0.325\nhold_ohm 60\npreset_tau_s 30e-9\nbias_start_s 80e-9\n"
         << "ring_vctrl 0.2 0.45\n";
    for (int band = 0; band < kBands; ++band) {
        double centre = 4e9 + (band - 8) * 80e6;
        text << "ring_band " << band << " " << centre - 1.6e9 * 0.125 << " " << centre + 1.6e9 * 0.125 << "\n";
    }
    text << "pump_vctrl 0.2 0.45\n";
    for (int code : {1, 3, 14, 31}) {
        double amp = 64e-6 * code / 14;
        text << "pump_up " << code << " " << amp << " " << amp << "\n";
        text << "pump_dn " << code << " " << amp << " " << amp << "\n";
    }
    text << "pfd_reset_s 50e-12\ndivider_delay_s 150e-12\nloop_delay_s 0\n";

    // Net charge of the same matched pump, so that no pulse charge is added
    text << "pfd_charge_skew_s -10e-12 0 10e-12\n";
    for (int divide : kChargeDivides) text << "pfd_charge_c_n" << divide << " -6.4e-16 0 6.4e-16\n";
    return parse_params(text.str(), "step test");
}

// Phase error after a reference step of size step_s (error = feedback minus reference)
double analytic_error(double t, double step_s, double wn, double zeta) {
    double decay = std::exp(-zeta * wn * t);
    if (zeta < 1) {
        double wd = wn * std::sqrt(1 - zeta * zeta);
        return -step_s * decay * (std::cos(wd * t) - zeta / std::sqrt(1 - zeta * zeta) * std::sin(wd * t));
    }
    double wd = wn * std::sqrt(zeta * zeta - 1);
    return -step_s * decay * (std::cosh(wd * t) - zeta / std::sqrt(zeta * zeta - 1) * std::sinh(wd * t));
}

void run_case(double fn_hz, double zeta, double step_s, int cycles) {
    double wn = 2 * M_PI * fn_hz;
    double gain = 64e-6 * 1.6e9 / 16;
    double c1 = gain / (wn * wn);
    double r = 2 * zeta / (wn * c1);
    Params params = loop_params(r, c1);

    StepSetup setup;
    setup.fb_first_s = 1e-9;
    setup.ref_first_s = 1e-9 + step_s;
    setup.cycles = cycles;
    StepRun run = run_step(params, setup);

    double worst = 0, peak = 0;
    for (size_t k = 0; k < run.errors.size(); ++k) {
        double t = run.errors[k].ref - setup.ref_first_s;
        worst = std::max(worst, std::abs(run.errors[k].error - analytic_error(t, step_s, wn, zeta)));
        peak = std::max(peak, std::abs(run.errors[k].error));
    }
    std::ostringstream label;
    label << "fn " << fn_hz / 1e6 << " MHz, zeta " << zeta << ", step " << step_s / 1e-12 << " ps: worst "
          << worst / 1e-12 << " ps from the analytic response";
    check(worst <= 0.04 * std::abs(step_s), label.str());
    check(std::abs(run.errors.front().error + step_s) < 0.01e-12, "first cycle sees the whole step");
    check(std::abs(run.errors.back().error) < 0.02 * std::abs(step_s), "error settles to zero");
}

}  // namespace

int main() {
    std::cout << "step: small reference steps against the second-order response" << std::endl;
    run_case(1.5e6, 0.7, 10e-12, 1500);
    run_case(1.5e6, 1.2, -10e-12, 1500);
    run_case(3e6, 0.5, 5e-12, 800);

    std::cout << "step: a bad setup is refused" << std::endl;
    Params params = loop_params(3000, 40e-12);
    StepSetup late;
    late.fb_first_s = 10e-9;
    bool refused = false;
    try {
        run_step(params, late);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check(refused, "a first feedback edge beyond one divided cycle is refused");

    return finish("test_step");
}
