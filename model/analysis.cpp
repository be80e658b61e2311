// Loop figures from runs of the model
#include "analysis.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace roavel {

Settling find_settling(const std::vector<Loop::PhaseError>& errors, double t_end, double margin_s,
                       double tolerance) {
    // Walk back from the end to the last edge outside the tolerance
    size_t first_good = errors.size();
    while (first_good > 0) {
        double error = errors[first_good - 1].error;
        if (std::isnan(error) || std::abs(error) > tolerance) break;
        --first_good;
    }
    if (first_good == errors.size()) return {t_end, false};
    double time = errors[first_good].ref;
    return {time, time <= t_end - margin_s};
}

double static_offset(const std::vector<Loop::PhaseError>& errors, double t_end, double span_s) {
    double sum = 0;
    int count = 0;
    for (const Loop::PhaseError& e : errors) {
        if (e.ref < t_end - span_s || std::isnan(e.error)) continue;
        sum += e.error;
        ++count;
    }
    return count ? sum / count : std::nan("");
}

LockPoint lock_point(const Params& params, int band, int code, int divide) {
    double target = divide * params.ref_hz;

    // Bisect the band's table for the target, extended by its end slopes
    double low = params.ring_vctrl.front() - 0.5, high = params.ring_vctrl.back() + 0.5;
    for (int iteration = 0; iteration < 200; ++iteration) {
        double mid = 0.5 * (low + high);
        if (params.ring_hz(band, mid) < target)
            low = mid;
        else
            high = mid;
    }
    double vctrl = 0.5 * (low + high);

    LockPoint point;
    point.vctrl = vctrl;
    point.kvco_hz_per_v = params.ring_slope(band, vctrl);
    point.icp_a = 0.5 * (params.up_a(code, vctrl) + params.dn_a(code, vctrl));
    point.loop = {point.icp_a, params.r_ohm, params.c1_f, params.c2_f, point.kvco_hz_per_v, double(divide),
                  params.loop_delay_s};
    return point;
}

StepRun run_step(const Params& params, const StepSetup& setup) {
    if (setup.cycles < 1) throw std::invalid_argument("cycles must be at least 1");
    if (setup.band < 0 || setup.band >= kBands) throw std::invalid_argument("band must be 0 to 15");
    if (setup.code < 0 || setup.code > kMaxCode) throw std::invalid_argument("code must be 0 to 31");
    if (setup.ref_first_s < 0) throw std::invalid_argument("the first reference edge must not be before t = 0");

    Controls controls;
    controls.en = true;
    controls.band = setup.band;
    controls.icp = setup.code;
    controls.div_sel = setup.divide == 14 ? 0 : setup.divide == 16 ? 1 : setup.divide == 18 ? 2 : -1;
    if (controls.div_sel < 0) throw std::invalid_argument("divide must be 14, 16 or 18");

    // Cycles of the ring from t = 0 to the edge that makes the first feedback edge
    double trigger = setup.fb_first_s - params.divider_delay_s;
    double hz = params.ring_hz(setup.band, setup.vctrl);
    if (trigger < 0) throw std::invalid_argument("the first feedback edge must come after the divider delay");
    if (trigger * hz >= setup.divide) throw std::invalid_argument("the first feedback edge must come within a divided cycle");

    // Shoot for the first feedback edge, since the pump may already move vctrl before it
    double cycles = trigger * hz;
    auto start = [&](Loop& loop) {
        double edges = std::max(std::ceil(cycles) - 1, 0.0);
        loop.start_running({setup.vctrl, setup.vc1}, edges + 1 - cycles, setup.divide - 1 - int(edges));
    };
    for (int iteration = 0; iteration < 20; ++iteration) {
        FixedControls port(controls);
        Loop loop(params, port, setup.ref_first_s);
        start(loop);
        loop.run_until(setup.fb_first_s + 1e-9);
        if (loop.fb_edges().empty()) throw std::runtime_error("no feedback edge in the first cycle");
        double miss = loop.fb_edges().front() - setup.fb_first_s;
        if (std::abs(miss) < 1e-16) break;
        cycles = std::min(std::max(cycles - miss * loop.vco_hz(), 1e-9), setup.divide - 1e-9);
    }

    FixedControls port(controls);
    Loop loop(params, port, setup.ref_first_s);
    start(loop);
    loop.run_until(setup.ref_first_s + (setup.cycles + 1) / params.ref_hz);

    StepRun run;
    run.errors = loop.phase_errors();
    if (run.errors.size() < size_t(setup.cycles)) throw std::runtime_error("the run ended early");
    run.errors.resize(setup.cycles);
    for (const auto& error : run.errors)
        if (std::isnan(error.error)) throw std::runtime_error("a reference edge has no feedback edge within half a cycle");
    return run;
}

Summary summarize(const std::vector<RateFigures>& rates) {
    if (rates.empty()) throw std::runtime_error("no rate was run");
    Summary s{1e99, -1e99, -1e99, 0.0, true};
    for (const RateFigures& f : rates) {
        if (!std::isfinite(f.bandwidth_hz) || !std::isfinite(f.peaking_db))
            throw std::runtime_error("no bandwidth at N = " + std::to_string(f.divide));
        s.bandwidth_min_hz = std::min(s.bandwidth_min_hz, f.bandwidth_hz);
        s.bandwidth_max_hz = std::max(s.bandwidth_max_hz, f.bandwidth_hz);
        s.peaking_db = std::max(s.peaking_db, f.peaking_db);
        s.lock_time_s = std::max(s.lock_time_s, f.settling.time_s);
        s.locked_after_settle = s.locked_after_settle && f.locked_after_settle;
    }
    return s;
}

double last_locked_rise(const std::vector<ControlChange>& changes) {
    double rise = -1;
    bool level = false;
    for (const ControlChange& change : changes) {
        if (change.controls.locked && !level) rise = change.time;
        level = change.controls.locked;
    }
    return rise;
}

}  // namespace roavel
