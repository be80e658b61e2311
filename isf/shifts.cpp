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

ShiftFit fit_shifts(const std::vector<std::vector<double>>& trains, const std::vector<Kick>& kicks) {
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
        if (!kicks.empty() && kicks.front().time < train[2])
            throw std::runtime_error("the first kick comes before three edges of every train");

    ShiftFit fit;
    fit.origin = reference.front();
    double cycles = (reference.back() - reference.front()) / period;
    fit.scale = std::max(cycles, 1.0);

    // Unknowns: offsets (one a train), period, two drift terms, one shift a kick
    std::size_t trains_count = trains.size();
    std::size_t columns = trains_count + 3 + kicks.size();
    std::vector<std::vector<double>> normal(columns, std::vector<double>(columns, 0.0));
    std::vector<double> rhs(columns, 0.0);
    std::vector<double> row(columns);
    struct Used {
        std::size_t train;
        double n;
        double t;
    };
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
            for (std::size_t k = 0; k < before; ++k) row[trains_count + 3 + k] = 1;
            // work in periods for conditioning
            double y = (t - fit.origin) / period;
            for (std::size_t a = 0; a < columns; ++a) {
                if (row[a] == 0) continue;
                rhs[a] += row[a] * y;
                for (std::size_t b = 0; b < columns; ++b) normal[a][b] += row[a] * row[b];
            }
            used.push_back({j, n, t});
        }
    }
    // Every kick needs settled edges before the next one
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        double end = k + 1 < kicks.size() ? kicks[k + 1].time : 1e300;
        bool seen = std::any_of(used.begin(), used.end(), [&](const Used& e) { return e.t > kicks[k].time && e.t <= end; });
        if (!seen) throw std::runtime_error("kick " + std::to_string(k) + " has no settled edge before the next kick");
    }

    auto x = solve(normal, rhs);
    fit.offsets.assign(x.begin(), x.begin() + trains_count);
    for (auto& o : fit.offsets) o *= period;
    fit.period = x[trains_count] * period;
    fit.drift2 = x[trains_count + 1] * period;
    fit.drift3 = x[trains_count + 2] * period;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        fit.shifts.push_back(x[trains_count + 3 + k] * period);
        fit.kick_times.push_back(kicks[k].time);
    }

    // Residual of the used edges
    double sum = 0;
    for (const auto& e : used) {
        double u = e.n / fit.scale;
        double model = fit.origin + fit.offsets[e.train] + e.n * fit.period + fit.drift2 * u * u + fit.drift3 * u * u * u;
        for (std::size_t k = 0; k < kicks.size() && kicks[k].time < e.t; ++k) model += fit.shifts[k];
        sum += (e.t - model) * (e.t - model);
    }
    fit.edges_used = used.size();
    fit.residual_rms = std::sqrt(sum / std::max<std::size_t>(used.size(), 1));
    return fit;
}

double ShiftFit::phase_at(double t) const {
    // Take out the shifts of the kicks before t
    for (std::size_t k = 0; k < kick_times.size() && kick_times[k] < t; ++k) t -= shifts[k];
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
