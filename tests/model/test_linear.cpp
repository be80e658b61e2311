// Linear loop against closed forms
#include <cmath>

#include "check.h"
#include "linear.h"

using roavel::LinearLoop;

namespace {

// -3 dB of a type-II second-order loop with its zero
double closed_form_bandwidth_hz(const LinearLoop& loop) {
    double wn = std::sqrt(loop.icp_a * loop.kvco_hz_per_v / (loop.divide * loop.c1_f));
    double zeta = 0.5 * loop.r_ohm * loop.c1_f * wn;
    double a = 1 + 2 * zeta * zeta;
    return wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * M_PI);
}

// Peak of |H| for the same loop, from the maximum of |H|^2 over w
double closed_form_peaking_db(const LinearLoop& loop) {
    double wn = std::sqrt(loop.icp_a * loop.kvco_hz_per_v / (loop.divide * loop.c1_f));
    double zeta = 0.5 * loop.r_ohm * loop.c1_f * wn;
    double z2 = zeta * zeta;
    double x = (std::sqrt(1 + 8 * z2) - 1) / (4 * z2);  // (w/wn)^2 at the peak
    double h2 = (1 + 4 * z2 * x) / ((1 - x) * (1 - x) + 4 * z2 * x);
    return 10 * std::log10(h2);
}

}  // namespace

int main() {
    std::cout << "linear loop: second-order loops without C2 and delay" << std::endl;
    for (double r : {2000.0, 3500.0, 7000.0, 12000.0}) {
        LinearLoop loop{64e-6, r, 30e-12, 0.0, 1.6e9, 16, 0.0};
        std::string label = "R " + std::to_string(int(r)) + " Ohm";
        check_near(loop.bandwidth_hz(), closed_form_bandwidth_hz(loop), 0.01, label + " bandwidth");
        check_near(loop.peaking_db(), closed_form_peaking_db(loop), 0.01, label + " peaking");
    }

    std::cout << "linear loop: a factor of 2 in gain moves the bandwidth" << std::endl;
    LinearLoop base{64e-6, 7000, 30e-12, 0.0, 1.6e9, 16, 0.0};
    LinearLoop doubled = base;
    doubled.icp_a *= 2;
    check(doubled.bandwidth_hz() > 1.6 * base.bandwidth_hz(), "twice the pump current gives over 1.6 times the bandwidth");
    check_near(base.gain_hz(), 64e-6 * 7000 * 1.6e9 / 16, 1e-12, "Icp R Kvco / N");

    std::cout << "linear loop: nominal loop with C2 and 100 ps of delay" << std::endl;
    LinearLoop nominal{64e-6, 7000, 30e-12, 0.75e-12, 1.6e9, 16, 100e-12};
    check_near(nominal.bandwidth_hz(), 9.6e6, 0.03, "bandwidth near the plan's 9.6 MHz");
    check_near(nominal.peaking_db(), 0.73, 0.05, "peaking near the plan's 0.73 dB");
    check(nominal.peaking_db() > closed_form_peaking_db(base), "C2 and delay add peaking");

    return finish("test_linear");
}
