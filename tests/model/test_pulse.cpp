// Pulse charge at the detector reset
#include <algorithm>
#include <cmath>
#include <sstream>
#include <vector>

#include "analysis.h"
#include "check.h"
#include "params.h"

using namespace roavel;

namespace {

constexpr double kIcp = 64e-6;

// Net charge a cycle of a pump with the given up and down currents, plus q0
struct Table {
    std::vector<double> skews;
    double up, down, reset, q0;

    double at(double skew) const {
        return up * std::max(skew, 0.0) - down * std::max(-skew, 0.0) + (up - down) * reset + q0;
    }
};

// Linear ring of 1.6 GHz/V through 4 GHz at 0.325 V, flat pump scaled from code 14
Params loop_params(double up_ratio, double reset, const Table& table) {
    std::ostringstream text;
    text.precision(12);
    text << "corner tt\nref_hz 250e6\nr_ohm 4000\nc1_f 30e-12\nc2_f 0.75e-12\n"
         << "vpre_v 0.325\nhold_ohm 60\npreset_tau_s 30e-9\nbias_start_s 80e-9\n"
         << "ring_vctrl 0.2 0.45\n";
    for (int band = 0; band < kBands; ++band) {
        double centre = 4e9 + (band - 8) * 80e6;
        text << "ring_band " << band << " " << centre - 1.6e9 * 0.125 << " " << centre + 1.6e9 * 0.125 << "\n";
    }
    text << "pump_vctrl 0.2 0.45\n";
    for (int code : {1, 3, 14, 31}) {
        double amp = kIcp * code / 14;
        text << "pump_up " << code << " " << amp * up_ratio << " " << amp * up_ratio << "\n";
        text << "pump_dn " << code << " " << amp << " " << amp << "\n";
    }
    text << "pfd_reset_s " << reset << "\ndivider_delay_s 150e-12\nloop_delay_s 0\n";

    text << "pfd_charge_skew_s";
    for (double skew : table.skews) text << " " << skew;
    text << "\n";
    for (int divide : kChargeDivides) {
        text << "pfd_charge_c_n" << divide;
        for (double skew : table.skews) text << " " << (divide == 16 ? table.at(skew) : 0.0);
        text << "\n";
    }
    return parse_params(text.str(), "pulse test");
}

// Mean phase error over the last cycles of a run that starts in lock at N = 16, code 14
double settled_offset(const Params& params, int cycles = 1500, int last = 200) {
    StepSetup setup;
    setup.cycles = cycles;
    StepRun run = run_step(params, setup);
    double sum = 0;
    for (int k = cycles - last; k < cycles; ++k) sum += run.errors[k].error;
    return sum / last;
}

std::string femto(double q) {
    std::ostringstream text;
    text << q / 1e-15 << " fC";
    return text.str();
}

}  // namespace

int main() {
    const std::vector<double> wide = {-10e-12, -5e-12, 0, 5e-12, 10e-12};

    std::cout << "pulse: a constant extra charge q0 gives a static offset of -q0 / Icp" << std::endl;
    for (double q0 : {0.5e-15, -0.5e-15, 0.2e-15}) {
        Params params = loop_params(1.0, 50e-12, {wide, kIcp, kIcp, 50e-12, q0});
        double icp = lock_point(params, 8, 14, 16).icp_a;
        double expected = -q0 / icp;
        double offset = settled_offset(params);
        check_near(offset / 1e-12, expected / 1e-12, 0.01, "q0 " + femto(q0) + " at Icp " + std::to_string(icp / 1e-6) + " uA, offset in ps");
        check(offset * q0 < 0, "q0 " + femto(q0) + " moves the feedback edge the other way");
    }

    std::cout << "pulse: a table equal to the pump's own charge adds nothing" << std::endl;
    {
        Params params = loop_params(1.0, 50e-12, {wide, kIcp, kIcp, 50e-12, 0});
        double offset = settled_offset(params);
        check(std::abs(offset) < 0.01e-12, "offset " + std::to_string(offset / 1e-12) + " ps within 0.01 ps");
    }

    std::cout << "pulse: the measured charge replaces the model's reset mismatch" << std::endl;
    for (double q0 : {0.4e-15, -0.4e-15}) {
        // Up 10 % strong over a 100 ps reset gives the model +0.64 fC, which the table must replace
        double up = 1.1 * kIcp;
        Params params = loop_params(1.1, 100e-12, {wide, up, kIcp, 0, q0});
        double expected = q0 > 0 ? -q0 / kIcp : -q0 / up;
        check_near(settled_offset(params) / 1e-12, expected / 1e-12, 0.01, "q0 " + femto(q0) + " with a mismatched pump, ps");
    }

    std::cout << "pulse: a table steeper than the pump sets the offset with its own slope" << std::endl;
    for (double q0 : {0.5e-15, -0.5e-15}) {
        double steep = 1.25 * kIcp;
        Params params = loop_params(1.0, 50e-12, {wide, steep, steep, 0, q0});
        check_near(settled_offset(params) / 1e-12, -q0 / steep / 1e-12, 0.01,
                   "q0 " + femto(q0) + " on 1.25 Icp, ps");
    }

    std::cout << "pulse: beyond a narrow table the end correction is held" << std::endl;
    for (double q0 : {0.5e-15, -0.5e-15}) {
        // The offset of -q0 / Icp lies outside +-2 ps, so only the held correction can reach it
        Params params = loop_params(1.0, 50e-12, {{-2e-12, 0, 2e-12}, kIcp, kIcp, 50e-12, q0});
        check_near(settled_offset(params) / 1e-12, -q0 / kIcp / 1e-12, 0.01, "q0 " + femto(q0) + " with a +-2 ps table, ps");
        check_near(params.net_charge_c(16, 30e-12) / 1e-15, params.net_charge_c(16, 2e-12) / 1e-15, 1e-9,
                   "the measured charge is held at the table's end, fC");
    }

    std::cout << "pulse: each rate takes its own table" << std::endl;
    {
        Params params = loop_params(1.0, 50e-12, {wide, kIcp, kIcp, 50e-12, 0.5e-15});
        check_near(params.net_charge_c(16, 0) / 1e-15, 0.5, 1e-9, "N = 16 at zero skew, fC");
        check(params.net_charge_c(14, 0) == 0 && params.net_charge_c(18, 0) == 0, "N = 14 and 18 at zero skew");
        check_near(params.net_charge_c(16, 2.5e-12) / 1e-15, (kIcp * 2.5e-12 + 0.5e-15) / 1e-15, 1e-9,
                   "N = 16 between skews, fC");
    }

    return finish("test_pulse");
}
