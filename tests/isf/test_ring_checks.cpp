// Sign and linearity checks of the ring's ISF
#include <cmath>

#include "cases.h"
#include "check.h"
#include "ring.h"

using namespace roavel::isf;

namespace {

// Ring node over one cycle: rises from 0.33 to 0.71 V over the first 30 %, falls over 50 to 80 %
double node(double u) {
    u -= std::floor(u);
    if (u < 0.3) return 0.33 + 0.38 * 0.5 * (1 - std::cos(M_PI * u / 0.3));
    if (u < 0.5) return 0.71;
    if (u < 0.8) return 0.71 - 0.38 * 0.5 * (1 - std::cos(M_PI * (u - 0.5) / 0.3));
    return 0.33;
}

double slope(double u) { return (node(u + 1e-4) - node(u - 1e-4)) / 2e-4; }

}  // namespace

int main() {
    std::vector<double> gamma, slopes, swapped, flipped;
    for (int k = 0; k < 24; ++k) {
        double u = (k + 0.5) / 24;
        // Gamma follows the slope, with a little offset and noise
        double g = 0.4 * slope(u) / 2.0 + 0.02 + 0.01 * std::sin(7.0 * k);
        gamma.push_back(g);
        slopes.push_back(slope(u));
        swapped.push_back(-slope(u));  // the same node with rise and fall swapped
        flipped.push_back(-g);         // the kick's sign flipped
    }

    std::cout << "ring checks: Gamma that follows the node's slope passes" << std::endl;
    double r = 0;
    bool ok = true;
    try {
        r = check_isf_sign("p0", gamma, slopes);
    } catch (const std::exception& error) {
        ok = false;
        std::cout << "         message: " << error.what() << std::endl;
    }
    check(ok && r > 0.9, "correlation " + std::to_string(r));

    std::cout << "ring checks: a swapped rise and fall and a flipped kick are caught" << std::endl;
    check(throws_with([&] { check_isf_sign("p0", gamma, swapped); }, "swapped"), "rise and fall swapped");
    check(throws_with([&] { check_isf_sign("p4", flipped, slopes); }, "p4"), "kick sign flipped, the node is named");
    check(throws_with([&] { check_isf_sign("p0", {0.1, 0.2}, {1, 2}); }, "three or more"), "too few kicks");

    std::cout << "ring checks: linearity" << std::endl;
    check_near(linearity_pct({0.5, -0.3, 0.1}, {0.52, -0.3, 0.1}, 0.8), 2.5, 1e-9, "0.02 against a peak of 0.8 is 2.5 %");
    check_near(linearity_pct({0.52, -0.3, 0.1}, {0.5, -0.3, 0.1}, 0.8), 2.5, 1e-9, "the same in the other order");
    check_near(linearity_pct({0.5, -0.3}, {0.25, -0.15}, 0.5), 50, 1e-9, "a factor of 2 in Gamma is 50 %");
    check(throws_with([] { linearity_pct({0.5}, {}, 0.5); }, "pairs"), "unpaired kicks are refused");
    check(throws_with([] { linearity_pct({0.0}, {0.0}, 0.0); }, "non-zero"), "a zero ISF is refused");
    return finish("test_ring_checks");
}
