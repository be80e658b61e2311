// Linear loop at the lock point
#include "linear.h"

#include <cmath>

namespace roavel {

namespace {
constexpr double kLowHz = 1e3;
constexpr double kHighHz = 1e10;
constexpr int kPoints = 4000;

double grid(int k) { return kLowHz * std::pow(kHighHz / kLowHz, double(k) / kPoints); }
}  // namespace

std::complex<double> LinearLoop::impedance(double hz) const {
    const std::complex<double> s(0.0, 2 * M_PI * hz);
    return (1.0 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1.0 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)));
}

std::complex<double> LinearLoop::open_loop(double hz) const {
    const std::complex<double> s(0.0, 2 * M_PI * hz);

    // Detector Icp / 2 pi, ring 2 pi Kvco / s, so the 2 pi cancels
    return icp_a * kvco_hz_per_v * impedance(hz) * std::exp(-s * delay_s) / (divide * s);
}

double LinearLoop::transfer(double hz) const {
    std::complex<double> g = open_loop(hz);
    return std::abs(g / (1.0 + g));
}

double LinearLoop::peaking_db() const {
    double peak = 1.0;
    for (int k = 0; k <= kPoints; ++k) peak = std::max(peak, transfer(grid(k)));

    // Refine around the peak of the grid
    for (int k = 1; k < kPoints; ++k) {
        if (transfer(grid(k)) >= transfer(grid(k - 1)) && transfer(grid(k)) >= transfer(grid(k + 1))) {
            double low = grid(k - 1), high = grid(k + 1);
            for (int iteration = 0; iteration < 100; ++iteration) {
                double a = low + (high - low) / 3, b = high - (high - low) / 3;
                if (transfer(a) < transfer(b))
                    low = a;
                else
                    high = b;
            }
            peak = std::max(peak, transfer(0.5 * (low + high)));
        }
    }
    return 20 * std::log10(peak);
}

double LinearLoop::bandwidth_hz() const {
    const double edge = 1 / std::sqrt(2.0);

    // Last fall through -3 dB, refined by bisection
    int last = -1;
    for (int k = 0; k < kPoints; ++k)
        if (transfer(grid(k)) >= edge && transfer(grid(k + 1)) < edge) last = k;
    if (last < 0) return NAN;
    double low = grid(last), high = grid(last + 1);
    for (int iteration = 0; iteration < 200; ++iteration) {
        double mid = 0.5 * (low + high);
        if (transfer(mid) >= edge)
            low = mid;
        else
            high = mid;
    }
    return 0.5 * (low + high);
}

}  // namespace roavel
