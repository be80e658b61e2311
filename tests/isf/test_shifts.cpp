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

    std::cout << "shifts: kicks 1.75 to 2.15 periods apart, a settling tail of 0.65 periods, 2 fs of edge noise" << std::endl;
    std::vector<Kick> close;
    std::vector<double> close_truth;
    const double tau = 0.65 * period;
    for (int k = 0; k < 40; ++k) {
        close.push_back({3e-9 + (4 + 1.75 * k) * period + 0.1 * period * (k % 5), 0.75 * period});
        close_truth.push_back(60e-15 * std::cos(0.7 * k) + (k % 4 == 0 ? 3e-12 : 0));
    }
    std::vector<std::vector<double>> tailed(16);
    for (int j = 0; j < 16; ++j)
        for (int n = 0; n < 85; ++n) {
            double t = 3e-9 + n * period + j * period / 16;
            // the shifts come first, so that the tails decay in the edge's own time
            for (std::size_t k = 0; k < close.size(); ++k)
                if (close[k].time < t) t += close_truth[k];
            for (std::size_t k = 0; k < close.size(); ++k)
                if (close[k].time < t) t -= 0.2 * close_truth[k] * std::exp(-(t - close[k].time) / tau);
            tailed[j].push_back(t + edge_noise(random) * 0.1);
        }
    auto with_tail = fit_shifts(tailed, close, true);
    double worst_tail = 0;
    for (std::size_t k = 0; k < close.size(); ++k) worst_tail = std::max(worst_tail, std::abs(with_tail.shifts[k] - close_truth[k]));
    check(worst_tail < 8e-15, "every shift within 8 fs with the tail fitted (worst " + std::to_string(worst_tail * 1e15) + " fs)");
    check_near(with_tail.tau / period, 0.65, 0.05, "tail time constant in periods");
    auto without_tail = fit_shifts(tailed, close, false);
    double worst_plain = 0;
    for (std::size_t k = 0; k < close.size(); ++k) worst_plain = std::max(worst_plain, std::abs(without_tail.shifts[k] - close_truth[k]));
    check(worst_plain > 10 * worst_tail, "the same kicks without the tail are off by " + std::to_string(worst_plain * 1e15) + " fs");

    std::cout << "shifts: bad trains" << std::endl;
    auto skipped = trains;
    skipped[3].erase(skipped[3].begin() + 50);
    check(throws_with([&] { fit_shifts(skipped, kicks); }, "skips"), "a missing edge is caught");
    check(throws_with([&] { fit_shifts({{1e-9, 2e-9}}, {}); }, "fewer than 8"), "a short train is refused");
    std::vector<Kick> early{{2e-9, 1e-9}};
    check(throws_with([&] { fit_shifts(trains, early); }, "before two edges"), "a kick before the edges is refused");
    std::vector<Kick> crowded{{5e-9, 1e-9}, {5.1e-9, 1e-9}};
    check(throws_with([&] { fit_shifts(trains, crowded); }, "no settled edge"), "kicks closer than their settling are refused");
    return finish("test_shifts");
}
