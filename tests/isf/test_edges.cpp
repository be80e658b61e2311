// Threshold crossings on known waveforms
#include <cmath>

#include "cases.h"
#include "check.h"
#include "edges.h"

using namespace roavel::isf;

int main() {
    std::cout << "edges: a 4 GHz sine sampled at 1.3 ps" << std::endl;
    const double period = 250e-12;
    std::vector<double> t, v;
    for (int k = 0; k < 1000; ++k) {
        t.push_back(k * 1.3e-12);
        v.push_back(0.5 + 0.2 * std::sin(2 * M_PI * t.back() / period));
    }
    auto rising = crossings(t, v, 0.5, Edge::rising);
    auto falling = crossings(t, v, 0.5, Edge::falling);
    check(rising.size() == 5 && falling.size() == 5, "five rising and five falling crossings");
    check(std::abs(rising[0] - period) < 0.05e-12, "first rising crossing at one period (t = 0 is not counted)");
    check(std::abs(falling[0] - period / 2) < 0.05e-12, "first falling crossing at half a period");

    std::cout << "edges: rise and fall are told apart" << std::endl;
    std::vector<double> inverted;
    for (double x : v) inverted.push_back(1.0 - x);
    auto swapped = crossings(t, inverted, 0.5, Edge::rising);
    check(std::abs(swapped[0] - period / 2) < 0.05e-12, "the inverted wave rises where the wave falls");

    std::cout << "edges: interpolation and slope" << std::endl;
    std::vector<double> ramp_t{0, 1e-12, 3e-12}, ramp_v{0, 0.1, 0.5};
    check_near(value_at(ramp_t, ramp_v, 2e-12), 0.3, 1e-12, "value midway in the second segment");
    check_near(slope_at(ramp_t, ramp_v, 2e-12), 0.2e12, 1e-12, "slope of the second segment");
    auto ramp_cross = crossings(ramp_t, ramp_v, 0.2, Edge::rising);
    check(ramp_cross.size() == 1 && std::abs(ramp_cross[0] - 1.5e-12) < 1e-18, "crossing at 1.5 ps by linear interpolation");
    check(crossings(ramp_t, ramp_v, 0.2, Edge::falling).empty(), "no falling crossing on a ramp");
    check(throws_with([] { crossings({0, 1}, {0}, 0.5, Edge::rising); }, "lengths differ"), "unequal lengths are refused");
    return finish("test_edges");
}
