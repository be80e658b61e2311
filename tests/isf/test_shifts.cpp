// Kick phase shifts from synthetic edge trains
#include <cmath>
#include <random>

#include "cases.h"
#include "check.h"
#include "shifts.h"

using namespace roavel::isf;

int main() {
    std::cout << "shifts: 30 kicks of known shift on 16 edge trains with drift and edge noise" << std::endl;
    const double period = 250e-12;
    std::mt19937 random(7);
    std::normal_distribution<double> edge_noise(0, 20e-15);
    std::vector<Kick> kicks;
    std::vector<double> truth;
    for (int k = 0; k < 30; ++k) {
        kicks.push_back({3e-9 + (10 + 5 * k) * period + 0.37 * period * (k % 7) / 7, 2 * period});
        truth.push_back(0.5e-12 * std::sin(0.9 * k));
    }
    std::vector<std::vector<double>> trains(16);
    for (int j = 0; j < 16; ++j) {
        for (int n = 0; n < 170; ++n) {
            double t = 3e-9 + n * period + j * period / 16 + 1e-18 * n * n;
            for (std::size_t k = 0; k < kicks.size(); ++k)
                if (kicks[k].time < t) t += truth[k];
            trains[j].push_back(t + edge_noise(random));
        }
    }
    auto fit = fit_shifts(trains, kicks);
    double worst = 0;
    for (std::size_t k = 0; k < kicks.size(); ++k) worst = std::max(worst, std::abs(fit.shifts[k] - truth[k]));
    check(worst < 0.03e-12, "every shift within 30 fs (worst " + std::to_string(worst * 1e15) + " fs)");
    check_near(fit.period * 1e12, period * 1e12, 1e-4, "period in ps");
    check(fit.residual_rms < 30e-15, "residual near the edge noise");
    double phase = fit.phase_at(3e-9 + 5 * period + 0.25 * period);
    check(std::abs(phase - M_PI / 2) < 0.01, "phase a quarter period after an edge is pi / 2");

    std::cout << "shifts: a sign flip of every kick flips every shift" << std::endl;
    auto flipped_trains = trains;
    for (int j = 0; j < 16; ++j)
        for (int n = 0; n < 170; ++n) {
            double t = trains[j][n];
            for (std::size_t k = 0; k < kicks.size(); ++k)
                if (kicks[k].time < t) flipped_trains[j][n] -= 2 * truth[k];
        }
    auto flipped = fit_shifts(flipped_trains, kicks);
    bool all_flipped = true;
    for (std::size_t k = 0; k < kicks.size(); ++k)
        if (std::abs(truth[k]) > 0.1e-12) all_flipped &= std::signbit(flipped.shifts[k]) != std::signbit(truth[k]);
    check(all_flipped, "shifts change sign");

    std::cout << "shifts: bad trains" << std::endl;
    auto skipped = trains;
    skipped[3].erase(skipped[3].begin() + 50);
    check(throws_with([&] { fit_shifts(skipped, kicks); }, "skips"), "a missing edge is caught");
    check(throws_with([&] { fit_shifts({{1e-9, 2e-9}}, {}); }, "fewer than 8"), "a short train is refused");
    std::vector<Kick> early{{2e-9, 1e-9}};
    check(throws_with([&] { fit_shifts(trains, early); }, "before three edges"), "a kick before the edges is refused");
    std::vector<Kick> crowded{{5e-9, 1e-9}, {5.1e-9, 1e-9}};
    check(throws_with([&] { fit_shifts(trains, crowded); }, "no settled edge"), "kicks closer than their settling are refused");
    return finish("test_shifts");
}
