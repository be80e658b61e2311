// ISF figures against closed forms
#include <cmath>

#include "cases.h"
#include "check.h"
#include "gamma.h"

using namespace roavel::isf;

int main() {
    std::cout << "gamma: full triangle, peak 0.8" << std::endl;
    auto triangle = read_isf_case("isf_triangle.txt");
    check_near(gamma_rms(triangle), 0.8 / std::sqrt(3.0), 0.01, "Gamma_rms = peak / sqrt(3)");
    check(std::abs(gamma_dc(triangle)) < 1e-9, "Gamma_dc of the zero-mean triangle is 0");
    auto harmonics = fourier(triangle, 3);
    check_near(harmonics[1].magnitude(), 8 * 0.8 / (M_PI * M_PI), 0.01, "first harmonic 8 peak / pi^2");
    check(harmonics[2].magnitude() < 1e-3, "no second harmonic");

    std::cout << "gamma: the triangle twice as large, and shifted in phase" << std::endl;
    auto doubled = triangle;
    for (auto& p : doubled) p.gamma *= 2;
    check_near(gamma_rms(doubled), 2 * 0.8 / std::sqrt(3.0), 0.01, "twice the peak gives twice Gamma_rms");
    auto shifted = triangle;
    for (auto& p : shifted) p.phase += 1.0;
    check_near(gamma_rms(shifted), gamma_rms(triangle), 1e-9, "a phase shift keeps Gamma_rms");

    std::cout << "gamma: half-wave sine, peak 1.2" << std::endl;
    auto half = read_isf_case("isf_half_sine.txt");
    check_near(gamma_dc(half), 1.2 / M_PI, 0.01, "Gamma_dc = peak / pi");
    check_near(gamma_rms(half), 0.6, 0.01, "Gamma_rms = peak / 2");
    check_near(2 * gamma_dc(half), fourier(half, 1)[0].a, 1e-3, "c0 = 2 Gamma_dc");
    auto negative = half;
    for (auto& p : negative) p.gamma = -p.gamma;
    check_near(gamma_dc(negative), -1.2 / M_PI, 0.01, "a sign flip flips Gamma_dc");

    std::cout << "gamma: unevenly spaced samples of a triangle" << std::endl;
    std::vector<IsfPoint> uneven;
    for (double u : {0.0, 0.1, 0.25, 0.3, 0.5, 0.55, 0.75, 0.9}) {
        double g = u < 0.5 ? 1 - 4 * u : 4 * u - 3;
        uneven.push_back({2 * M_PI * u, g});
    }
    check_near(gamma_rms(uneven), 1 / std::sqrt(3.0), 0.01, "uneven samples at the corners give peak / sqrt(3)");

    std::cout << "gamma: bad samples" << std::endl;
    check(throws_with([] { gamma_rms({{0, 1}, {1, 2}}); }, "at least 3"), "two samples are refused");
    check(throws_with([] { gamma_rms({{0, 1}, {1, NAN}, {2, 0}}); }, "not finite"), "a NaN sample is refused");
    check(throws_with([] { gamma_rms({{0, 1}, {1, 2}, {1, 0}}); }, "same phase"), "two samples at one phase are refused");

    std::cout << "gamma: correlation" << std::endl;
    check_near(correlation({1, 2, 3, 4}, {2, 4, 6, 8}), 1.0, 1e-12, "proportional series correlate at 1");
    check_near(correlation({1, 2, 3, 4}, {-1, -2, -3, -4}), -1.0, 1e-12, "opposite series at -1");
    return finish("test_gamma");
}
