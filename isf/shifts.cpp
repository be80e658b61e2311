// Phase shifts of kicks from edge trains
#include "shifts.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace roavel::isf {

namespace {

// Solve A x = b in place by Gaussian elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
    std::size_t n = b.size();
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < n; ++r)
            if (std::abs(a[r][col]) > std::abs(a[pivot][col])) pivot = r;
        if (!(std::abs(a[pivot][col]) > 1e-300)) throw std::runtime_error("edge fit is singular (a kick without edges after it?)");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (std::size_t r = col + 1; r < n; ++r) {
            double factor = a[r][col] / a[col][col];
            if (factor == 0) continue;
            for (std::size_t c = col; c < n; ++c) a[r][c] -= factor * a[col][c];
            b[r] -= factor * b[col];
        }
    }
    std::vector<double> x(n);
    for (std::size_t i = n; i-- > 0;) {
        double sum = b[i];
        for (std::size_t c = i + 1; c < n; ++c) sum -= a[i][c] * x[c];
        x[i] = sum / a[i][i];
    }
    return x;
}

}  // namespace

namespace {

struct Used {
    std::size_t train;
    double n;
    double t;
};

// One linear fit with the tail's time constant fixed (tau = 0 for no tail)
ShiftFit solve_fixed(const std::vector<std::vector<double>>& trains, const std::vector<Kick>& kicks, double period,
                     double tau, const std::vector<int>& polarity) {
    const auto& reference = trains[0];
    ShiftFit fit;
    fit.origin = reference.front();
    fit.scale = std::max((reference.back() - reference.front()) / period, 1.0);
    fit.tau = tau;

    // Unknowns: offsets (one a train), period, two drift terms, a shift and a tail a kick
    std::size_t trains_count = trains.size();
    std::size_t kick_count = kicks.size();
    std::size_t tail_columns = tau > 0 ? kick_count : 0;
    std::size_t duty_columns = tau > 0 && !polarity.empty() ? kick_count : 0;
    std::size_t duty_start = trains_count + 3 + kick_count + tail_columns;
    std::size_t columns = duty_start + duty_columns;
    std::vector<std::vector<double>> normal(columns, std::vector<double>(columns, 0.0));
    std::vector<double> rhs(columns, 0.0);
    std::vector<double> row(columns);
    std::vector<std::size_t> nonzero;
    std::vector<Used> used;

    for (std::size_t j = 0; j < trains_count; ++j) {
        double first = std::round((trains[j].front() - fit.origin) / period);
        for (std::size_t i = 0; i < trains[j].size(); ++i) {
            double t = trains[j][i];
            bool settling = false;
            std::size_t before = 0;
            for (const auto& kick : kicks) {
                if (kick.time < t) ++before;
                if (t > kick.time && t <= kick.time + kick.settle) settling = true;
            }
            if (settling) continue;
            double n = first + i;
            std::fill(row.begin(), row.end(), 0.0);
            row[j] = 1;
            row[trains_count] = n;
            double u = n / fit.scale;
            row[trains_count + 1] = u * u;
            row[trains_count + 2] = u * u * u;
            for (std::size_t k = 0; k < before; ++k) {
                row[trains_count + 3 + k] = 1;
                if (tail_columns) {
                    double decay = std::exp(-(t - kicks[k].time) / tau);
                    if (decay > 1e-9) row[trains_count + 3 + kick_count + k] = decay;
                    if (decay > 1e-9 && duty_columns) row[duty_start + k] = polarity[j] * decay;
                }
            }
            // work in periods for conditioning
            double y = (t - fit.origin) / period;
            nonzero.clear();
            for (std::size_t a = 0; a < columns; ++a)
                if (row[a] != 0) nonzero.push_back(a);
            for (std::size_t a : nonzero) {
                rhs[a] += row[a] * y;
                for (std::size_t b : nonzero) normal[a][b] += row[a] * row[b];
            }
            used.push_back({j, n, t});
        }
    }

    // Every kick needs settled edges before the next one
    for (std::size_t k = 0; k < kick_count; ++k) {
        double end = k + 1 < kick_count ? kicks[k + 1].time : 1e300;
        bool seen = std::any_of(used.begin(), used.end(), [&](const Used& e) { return e.t > kicks[k].time && e.t <= end; });
        if (!seen) throw std::runtime_error("kick " + std::to_string(k) + " has no settled edge before the next kick");
    }

    auto x = solve(normal, rhs);
    fit.offsets.assign(x.begin(), x.begin() + trains_count);
    for (auto& o : fit.offsets) o *= period;
    fit.period = x[trains_count] * period;
    fit.drift2 = x[trains_count + 1] * period;
    fit.drift3 = x[trains_count + 2] * period;
    for (std::size_t k = 0; k < kick_count; ++k) {
        fit.shifts.push_back(x[trains_count + 3 + k] * period);
        fit.tails.push_back(tail_columns ? x[trains_count + 3 + kick_count + k] * period : 0.0);
        fit.duty.push_back(duty_columns ? x[duty_start + k] * period : 0.0);
        fit.kick_times.push_back(kicks[k].time);
    }

    // Residual of the used edges
    double sum = 0;
    for (const auto& e : used) {
        double u = e.n / fit.scale;
        double model = fit.origin + fit.offsets[e.train] + e.n * fit.period + fit.drift2 * u * u + fit.drift3 * u * u * u;
        for (std::size_t k = 0; k < kick_count && kicks[k].time < e.t; ++k) {
            model += fit.shifts[k];
            if (tail_columns) model += fit.tails[k] * std::exp(-(e.t - kicks[k].time) / tau);
            if (duty_columns) model += polarity[e.train] * fit.duty[k] * std::exp(-(e.t - kicks[k].time) / tau);
        }
        sum += (e.t - model) * (e.t - model);
    }
    fit.edges_used = used.size();
    fit.residual_rms = std::sqrt(sum / std::max<std::size_t>(used.size(), 1));
    return fit;
}

}  // namespace

ShiftFit fit_shifts(const std::vector<std::vector<double>>& trains, const std::vector<Kick>& kicks, bool tail,
                    const std::vector<int>& polarity, double fixed_tau) {
    if (!polarity.empty() && polarity.size() != trains.size()) throw std::runtime_error("one polarity a train is needed");
    if (trains.empty() || trains[0].size() < 8) throw std::runtime_error("reference edge train has fewer than 8 edges");
    const auto& reference = trains[0];

    // Estimate the period from the reference train's median interval
    std::vector<double> intervals;
    for (std::size_t k = 1; k < reference.size(); ++k) intervals.push_back(reference[k] - reference[k - 1]);
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    double period = intervals[intervals.size() / 2];
    if (!(period > 0)) throw std::runtime_error("reference edge train does not advance");
    for (std::size_t j = 0; j < trains.size(); ++j) {
        if (trains[j].size() < 8) throw std::runtime_error("edge train " + std::to_string(j) + " has fewer than 8 edges");
        for (std::size_t k = 1; k < trains[j].size(); ++k) {
            double step = trains[j][k] - trains[j][k - 1];
            if (step < 0.5 * period || step > 1.5 * period)
                throw std::runtime_error("edge train " + std::to_string(j) + " skips or doubles an edge near " +
                                         std::to_string(trains[j][k] * 1e9) + " ns");
        }
    }
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (kicks[k].time <= kicks[k - 1].time) throw std::runtime_error("kicks are not in time order");
    for (const auto& train : trains)
        if (!kicks.empty() && kicks.front().time < train[1])
            throw std::runtime_error("the first kick comes before two edges of every train");

    if (!tail) return solve_fixed(trains, kicks, period, 0.0, polarity);
    if (fixed_tau > 0) return solve_fixed(trains, kicks, period, fixed_tau, polarity);

    // Search the tail's time constant on a log scale by golden sections
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    double a = std::log(0.1 * period), b = std::log(4 * period);
    double c = b - golden * (b - a), d = a + golden * (b - a);
    ShiftFit fc = solve_fixed(trains, kicks, period, std::exp(c), polarity);
    ShiftFit fd = solve_fixed(trains, kicks, period, std::exp(d), polarity);
    for (int step = 0; step < 20; ++step) {
        if (fc.residual_rms < fd.residual_rms) {
            b = d;
            d = c;
            fd = fc;
            c = b - golden * (b - a);
            fc = solve_fixed(trains, kicks, period, std::exp(c), polarity);
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + golden * (b - a);
            fd = solve_fixed(trains, kicks, period, std::exp(d), polarity);
        }
    }
    return fc.residual_rms < fd.residual_rms ? fc : fd;
}

double ShiftFit::phase_at(double t) const {
    // Take out the shifts of the kicks before t
    double original = t;
    for (std::size_t k = 0; k < kick_times.size() && kick_times[k] < original; ++k) {
        t -= shifts[k];
        if (tau > 0) t -= tails[k] * std::exp(-(original - kick_times[k]) / tau);
    }
    double n = std::floor((t - origin - offsets[0]) / period);
    double best = 0;
    for (int pass = 0; pass < 3; ++pass) {
        double u = n / scale;
        double edge = origin + offsets[0] + n * period + drift2 * u * u + drift3 * u * u * u;
        best = edge;
        if (t < edge) n -= 1;
        else if (t >= edge + period) n += 1;
        else break;
    }
    double x = 2 * M_PI * (t - best) / period;
    return std::fmod(std::fmod(x, 2 * M_PI) + 2 * M_PI, 2 * M_PI);
}

}  // namespace roavel::isf
