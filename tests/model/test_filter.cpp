// Filter closed form against a fine numerical integration
#include <cmath>

#include "check.h"
#include "filter.h"

using roavel::Filter;
using roavel::FilterState;

namespace {

FilterState integrate(const Filter& f, FilterState x, double current, double dt, Filter::Preset preset) {
    const int steps = 200000;
    double h = dt / steps;
    auto derivative = [&](const FilterState& s, double t) {
        double across = (s.vctrl - s.vc1) / f.r;
        FilterState d{(current - across) / f.c2, across / f.c1};
        if (preset.on) {
            double source = preset.target + preset.offset * std::exp(-t / preset.tau);
            d.vc1 += (source - s.vc1) / (f.hold_ohm * f.c1);
        }
        return d;
    };
    for (int k = 0; k < steps; ++k) {
        double t = k * h;
        FilterState k1 = derivative(x, t);
        FilterState k2 = derivative({x.vctrl + 0.5 * h * k1.vctrl, x.vc1 + 0.5 * h * k1.vc1}, t + 0.5 * h);
        FilterState k3 = derivative({x.vctrl + 0.5 * h * k2.vctrl, x.vc1 + 0.5 * h * k2.vc1}, t + 0.5 * h);
        FilterState k4 = derivative({x.vctrl + h * k3.vctrl, x.vc1 + h * k3.vc1}, t + h);
        x.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        x.vc1 += h / 6 * (k1.vc1 + 2 * k2.vc1 + 2 * k3.vc1 + k4.vc1);
    }
    return x;
}

void compare(const Filter& f, FilterState x, double current, double dt, Filter::Preset preset,
             const std::string& label) {
    FilterState exact = f.advance(x, current, dt, preset);
    FilterState numeric = integrate(f, x, current, dt, preset);
    check(std::abs(exact.vctrl - numeric.vctrl) < 1e-7, label + " vctrl " + std::to_string(exact.vctrl) +
                                                            " against " + std::to_string(numeric.vctrl));
    check(std::abs(exact.vc1 - numeric.vc1) < 1e-7,
          label + " vc1 " + std::to_string(exact.vc1) + " against " + std::to_string(numeric.vc1));
}

}  // namespace

int main() {
    Filter f{7000, 30e-12, 0.75e-12, 60};
    Filter::Preset off;

    std::cout << "filter: pump into the series R-C1 with C2" << std::endl;
    compare(f, {0.30, 0.32}, 64e-6, 100e-12, off, "up pulse 100 ps");
    compare(f, {0.35, 0.32}, -64e-6, 20e-9, off, "down current 20 ns");
    compare(f, {0.40, 0.30}, 0.0, 50e-9, off, "no current, charge shares");

    std::cout << "filter: charge is conserved with the pump off" << std::endl;
    FilterState shared = f.advance({0.40, 0.30}, 0.0, 1e-6, off);
    double total = 0.40 * 0.75e-12 + 0.30 * 30e-12;
    check(std::abs((shared.vctrl * 0.75e-12 + shared.vc1 * 30e-12) - total) < 1e-20, "charge kept");
    check(std::abs(shared.vctrl - shared.vc1) < 1e-9, "the two nodes meet");

    std::cout << "filter: hold ties vc1 to a settling preset" << std::endl;
    Filter::Preset preset{true, 0.325, -0.325, 30e-9};
    compare(f, {0.0, 0.0}, 0.0, 40e-9, preset, "preset from 0 V");
    compare(f, {0.30, 0.31}, 13.5e-6, 48e-9, {true, 0.325, 0.01, 30e-9}, "forced up");
    FilterState settled = f.advance({0.0, 0.0}, 13.5e-6, 2e-6, preset);
    check(std::abs(settled.vctrl - (0.325 + 13.5e-6 * (7000 + 60))) < 1e-6,
          "forced shift is I (R + hold_ohm) above vpre: " + std::to_string(settled.vctrl));

    return finish("test_filter");
}
